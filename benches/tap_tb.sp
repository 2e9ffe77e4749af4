pga_tap testbench

* supplies
vavdd avdd 0 {vdd}

* switch under a 10 uA sink for on-resistance, no other tap selected
vtap tap 0 1.5
xron tap fb 0 avdd avdd avdd avdd avdd 0 pga_tap
isink fb 0 10u

* one tap opening and one closing at the same instant
* Each tap watches the other's inverted select, and no third tap is selected.
vlevel level 0 {vdd/2}
vfall sel_fall 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vrise sel_rise 0 pwl(0 0 1u 0 1.005u {vdd})
xbreak level fb_break sel_rise sel_fall avdd avdd avdd avdd 0 pga_tap
xmake level fb_make sel_fall sel_rise avdd avdd avdd avdd 0 pga_tap
ibreak fb_break 0 20u
imake fb_make 0 20u
cbreak fb_break 0 0.1p
cmake fb_make 0 0.1p

* one tap selected while another still is, which releases its select 20 ns later
* The waiting tap must stay open until that release.
vlate sel_late 0 pwl(0 0 1.02u 0 1.025u {vdd})
xlate level fb_late sel_late sel_fall avdd avdd avdd avdd 0 pga_tap
xwaiting level fb_wait sel_fall sel_late avdd avdd avdd avdd 0 pga_tap
ilate fb_late 0 20u
iwait fb_wait 0 20u
clate fb_late 0 0.1p
cwait fb_wait 0 0.1p

.control
set num_threads=1
let failed = 0

* on-resistance over the tap range
echo "tap_tb: dc sweep, 0.5 to 2.5 V"
dc vtap 0.5 2.5 0.05
let ron = (v(tap) - v(fb))/10e-6
meas dc ron_max max ron
meas dc ron_min min ron
if ron_max > 0
  echo "tap_ron_max_ohm = $&ron_max"
  echo "tap_ron_min_ohm = $&ron_min"
else
  echo "tap_tb: error, on-resistance not measured"
  let failed = failed + 1
end

* break and make times
echo "tap_tb: transient, 2 us"
tran 0.1n 2u 0 1n
let near = v(level)[0] - 0.1
let break_at = 999
meas tran break_at when v(fb_break)=$&near fall=1 td=1u
let make_at = 999
meas tran make_at when v(fb_make)=$&near rise=1 td=1u
if break_at < 999
  let tap_break_ns = (break_at - 1u)*1e9
  echo "tap_break_ns = $&tap_break_ns"
else
  echo "tap_tb: error, break time not measured"
  let failed = failed + 1
end
if make_at < 999
  let tap_make_ns = (make_at - 1u)*1e9
  echo "tap_make_ns = $&tap_make_ns"
  if break_at < 999
    let tap_margin_ns = (make_at - break_at)*1e9
    echo "tap_margin_ns = $&tap_margin_ns"
  end
else
  echo "tap_tb: error, make time not measured"
  let failed = failed + 1
end

* wait of a tap selected while another still is
let wait_at = 999
meas tran wait_at when v(fb_wait)=$&near rise=1 td=1u
if wait_at < 999
  let tap_wait_ns = (wait_at - 1.025u)*1e9
  echo "tap_wait_ns = $&tap_wait_ns"
else
  echo "tap_tb: error, wait not measured"
  let failed = failed + 1
end
echo "tap_tb: $&failed measurements failed"
.endc
.end

pga_shift testbench

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbuf buf_vdd 0 {dvdd}

* drive input through a core buffer
vstim stim 0 pwl(0 0 2u 0 2.001u {dvdd} 4u {dvdd} 4.001u 0)
xbuf in stim buf_vdd 0 sg13g2_buf_2
xdut in out out_b avdd 0 pga_shift
cout out 0 50f
cout_b out_b 0 50f

* power-up with dvdd held at 0 V
vramp ramp_avdd 0 pwl(0 0 10u {vdd})
vdead dead_dvdd 0 0
xdead_buf dead_in 0 dead_dvdd 0 sg13g2_buf_2
xdead dead_in dead_out dead_out_b ramp_avdd 0 pga_shift
cdead_out dead_out 0 50f
cdead_out_b dead_out_b 0 50f

.control
set num_threads=1
option abstol=1e-15
save v(in) v(out) v(out_b) v(avdd) v(dvdd) i(vavdd) v(dead_out) v(dead_out_b) i(vramp)
echo "shift_tb: transient, 14 us"
tran 0.1n 14u 0 20n

let half = v(avdd)[0]/2
let core_half = v(dvdd)[0]/2
let failed = 0

* delays from in to out
let rise_s = 999
meas tran rise_s trig v(in) val=$&core_half rise=1 targ v(out) val=$&half rise=1
let fall_s = 999
meas tran fall_s trig v(in) val=$&core_half fall=1 targ v(out) val=$&half fall=1
let out_b_low = 999
meas tran out_b_low find v(out_b) at=3u

* avdd currents, safe state and out high
let idle_a = 999
meas tran idle_a avg i(vavdd) from=1u to=2u
let on_a = 999
meas tran on_a avg i(vavdd) from=3u to=4u
let back_a = 999
meas tran back_a avg i(vavdd) from=5u to=6u

* power-up state after the avdd ramp
let pwrup_out = 999
meas tran pwrup_out find v(dead_out) at=14u
let pwrup_out_b = 999
meas tran pwrup_out_b find v(dead_out_b) at=14u
let pwrup_a = 999
meas tran pwrup_a avg i(vramp) from=12u to=14u
let pwrup_peak = 999
meas tran pwrup_peak max v(dead_out) from=0 to=14u

* report checked figures
if rise_s < 999
  let shift_rise_ns = rise_s*1e9
  echo "shift_rise_ns = $&shift_rise_ns"
else
  echo "shift_tb: error, rising edge not measured"
  let failed = failed + 1
end
if fall_s < 999
  let shift_fall_ns = fall_s*1e9
  echo "shift_fall_ns = $&shift_fall_ns"
else
  echo "shift_tb: error, falling edge not measured"
  let failed = failed + 1
end
if out_b_low < 999
  echo "shift_on_out_b_v = $&out_b_low"
else
  let failed = failed + 1
end
if idle_a < 999
  let shift_idle_na = -idle_a*1e9
  echo "shift_idle_na = $&shift_idle_na"
else
  echo "shift_tb: error, safe-state current not measured"
  let failed = failed + 1
end
if on_a < 999
  let shift_on_na = -on_a*1e9
  echo "shift_on_na = $&shift_on_na"
else
  let failed = failed + 1
end
if back_a < 999
  let shift_back_na = -back_a*1e9
  echo "shift_back_na = $&shift_back_na"
else
  let failed = failed + 1
end
if pwrup_out < 999
  echo "shift_pwrup_out_v = $&pwrup_out"
  echo "shift_pwrup_out_b_v = $&pwrup_out_b"
  echo "shift_pwrup_peak_v = $&pwrup_peak"
else
  let failed = failed + 1
end
if pwrup_a < 999
  let shift_pwrup_na = -pwrup_a*1e9
  echo "shift_pwrup_na = $&shift_pwrup_na"
else
  let failed = failed + 1
end
echo "shift_tb: $&failed measurements failed"
.endc
.end

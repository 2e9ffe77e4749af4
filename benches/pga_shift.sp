pga_shift power-up without dvdd

* avdd ramps with dvdd held at 0 V
vramp avdd 0 pwl(0 0 10u {vdd})
vdead dead_dvdd 0 0

* input from a core buffer on the dead supply
xdead_buf in 0 dead_dvdd 0 sg13g2_buf_2
xdut in out out_b avdd 0 pga_shift
cout out 0 50f
cout_b out_b 0 50f

.control
set num_threads=1
option abstol=1e-15
save v(out) v(out_b) v(avdd) i(vramp)
echo "no_dvdd: transient, 14 us"
tran 10n 14u 0 20n
let failed = 0

* output and avdd current after the ramp
let out_end = 999
meas tran out_end find v(out) at=14u
let out_peak = 999
meas tran out_peak max v(out) from=0 to=14u
let avdd_a = 999
meas tran avdd_a avg i(vramp) from=12u to=14u

* report checked figures
if out_end < 999
  echo "out_v = $&out_end"
else
  echo "no_dvdd: error, output after the ramp not measured"
  let failed = failed + 1
end
if out_peak < 999
  echo "out_peak_v = $&out_peak"
else
  echo "no_dvdd: error, output peak not measured"
  let failed = failed + 1
end
if avdd_a < 999
  let avdd_na = -avdd_a*1e9
  echo "avdd_na = $&avdd_na"
else
  echo "no_dvdd: error, avdd current not measured"
  let failed = failed + 1
end
echo "no_dvdd: $&failed measurements failed"
.endc
.end

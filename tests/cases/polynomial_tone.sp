Polynomial tone for the THD reader
* out = vcm + x + 0.002 x^2 + 0.004 x^3 with x = sin(2 pi 10k t). The
* fundamental is then 1.003 V, and the 2nd and 3rd harmonics are 1 mV each.

vin x 0 sin(0 1 10k)
vcm vcm 0 dc 1.65
bout out 0 v = v(vcm) + v(x) + 0.002 * v(x) * v(x) + 0.004 * v(x) * v(x) * v(x)
rload out 0 1meg

.control
set num_threads=1
tran 100n 700u 100u
linearize v(out) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata thd_record.txt v(out) v(vcm)
.endc

.end

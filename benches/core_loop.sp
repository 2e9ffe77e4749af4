core loop testbench, amplifier core as a unity-gain follower with the Tian probe at fb

* supplies and enables
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* bias current through its source impedance
vref ref 0 {vdd}
iref ref ibias 10u
rref ref ibias 10meg
cref ref ibias 1p

* mid-rail input through the source resistance
vsig sig 0 {vdd/2}
rinp sig inp 1k

* device under test and the sampling capacitor
xbias ibias vbp vbpo en en_b avdd 0 pga_bias
xamp inp fb out vbp vbpo en_b avdd 0 pga_amp
cload out 0 5p

* probe between the output and the inverting input
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
echo "core_loop: out $&v(out) V, n2 $&v(xamp.n2) V, tail $&v(xamp.tail) V"

* voltage injection
alter vprobe ac=1
alter iprobe ac=0
ac dec 20 100 1g
let v1 = v(out)
let i1 = i(vprobe)
set voltage_plot = $curplot

* current injection
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 100 1g
let v1r = real({$voltage_plot}.v1)
let v1i = imag({$voltage_plot}.v1)
let i1r = real({$voltage_plot}.i1)
let i1i = imag({$voltage_plot}.i1)
let v2r = real(v(out))
let v2i = imag(v(out))
let i2r = real(i(vprobe))
let i2i = imag(i(vprobe))
wrdata loop_g1.txt v1r v1i i1r i1i v2r v2i i2r i2i
.endc
.end

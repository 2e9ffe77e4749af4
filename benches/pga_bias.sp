pga_bias testbench, tail and output source currents mirrored from the bias tree

* supplies and enables
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* bias current through its source impedance, as the macro's fixture feeds it
vref ref 0 {vdd}
iref ref ibias 10u
rref ref ibias 10meg
cref ref ibias 1p

* device under test
xbias ibias vbp vbpo en en_b avdd 0 pga_bias

* replicas of the tail xm7 and the output source xm6
xm7 drain7 vbp avdd avdd sg13_hv_pmos w=400u l=1u ng=40
xm6 drain6 vbpo avdd avdd sg13_hv_pmos w=60u l=1u ng=12

* load the tail with replicas of the input pair at mid-rail input, so that the
* tail sits at vcm plus the pair's Vsg as in the amplifier, and hold the output
* source's drain at vdd/2
vsense7 drain7 tail 0
xm1 0 mid tail tail sg13_hv_pmos w=240u l=1u ng=24
xm2 0 mid tail tail sg13_hv_pmos w=240u l=1u ng=24
vmid mid 0 {vdd/2}
vsense6 drain6 out 0
vout out 0 {vdd/2}

* The rows are DC, so the extracted wiring capacitance does not enter them.
.control
set num_threads=1
op
echo "pga_bias: ibias $&v(ibias) V, vbp $&v(vbp) V, vbpo $&v(vbpo) V, tail $&v(tail) V, reference $&i(vref) A"
let tail_ua = i(vsense7) * 1e6
let out_ua = i(vsense6) * 1e6
let tail_error_pct = abs(tail_ua / 40 - 1) * 100
let out_error_pct = abs(out_ua / 240 - 1) * 100
print tail_ua out_ua tail_error_pct out_error_pct
.endc
.end

noise testbench, input-referred density at gain 16
.include spice/apatite_gain.spice
.include benches/fixture.inc

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* macro at gain 16, source resistor noiseless
xdut avdd 0 dvdd 0 inp vcm ibias out gain0 gain1 gain2 gain3 gain4 pd apatite_gain
xpins 0 inp vcm ibias out gain0 gain1 gain2 gain3 gain4 pd sig logic0 logic1 logic2 logic3 logic4 logicpd bench_pins source_noise=0
vl0 logic0 0 0
vl1 logic1 0 0
vl2 logic2 0 0
vl3 logic3 0 0
vl4 logic4 0 {dvdd}
vlpd logicpd 0 0
vsig sig 0 dc {vdd/2} ac 1

.control
set num_threads=1
noise v(out,vcm) vsig dec 10 1k 1meg
setplot noise1
meas noise en find inoise_spectrum at=100e3
let en_100k_nv = en*1e9
print en_100k_nv
.endc
.end

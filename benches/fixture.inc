* bench fixture of the macro pins

* reference sources, pin buffers and load
.subckt bench_pins avss inp vcm ibias out gain0 gain1 gain2 gain3 gain4 pd sig logic0 logic1 logic2 logic3 logic4 logicpd params: source_noise=1 vcm_ohm=50

* vcm and the bias current come through their real source impedance
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm {vcm_ohm}
cvcm vcm avss 2p
vref ref 0 {vdd}
iref ref ibias 10u
rref ref ibias 10meg
cref ref ibias 1p

* signal source resistance
rinp sig inp 1k noisy={source_noise}

* gain and power-down pins through buffers on a bench supply
vbuf buf 0 {dvdd}
xbuf0 gain0 logic0 buf 0 sg13g2_buf_2
xbuf1 gain1 logic1 buf 0 sg13g2_buf_2
xbuf2 gain2 logic2 buf 0 sg13g2_buf_2
xbuf3 gain3 logic3 buf 0 sg13g2_buf_2
xbuf4 gain4 logic4 buf 0 sg13g2_buf_2
xbufpd pd logicpd buf 0 sg13g2_buf_2

* sampling capacitor of the adc
cload out avss 5p
.ends bench_pins

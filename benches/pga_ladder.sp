pga_ladder tap ratios, extracted ladder alone

* ladder driven from out with vcm held at mid-rail and every tap open
vout out 0 {vdd/2 + 1}
vvcm vcm 0 {vdd/2}
xladder out t2 t4 t8 t16 vcm 0 pga_ladder

.control
set num_threads=1
op
echo "ladder: operating point with out 1 V above vcm"

* print each ratio's error from its gain, as a magnitude in percent
let error16 = abs((v(out) - v(vcm)) / (v(t16) - v(vcm)) / 16 - 1) * 100
let error8 = abs((v(out) - v(vcm)) / (v(t8) - v(vcm)) / 8 - 1) * 100
let error4 = abs((v(out) - v(vcm)) / (v(t4) - v(vcm)) / 4 - 1) * 100
let error2 = abs((v(out) - v(vcm)) / (v(t2) - v(vcm)) / 2 - 1) * 100
echo "ratio_g16_pct = $&error16"
echo "ratio_g8_pct = $&error8"
echo "ratio_g4_pct = $&error4"
echo "ratio_g2_pct = $&error2"
.endc
.end

* pga_amp two-stage Miller amplifier
.subckt pga_amp inp fb out vbp vbpo en_b avdd avss

* tail and input pair
xm7 tail vbp avdd avdd sg13_hv_pmos w=400u l=1u ng=40 $ 4x the bias diode, 40 uA, saturation voltage of 0.105 V at slow
xm1 n1 fb tail tail sg13_hv_pmos w=240u l=1u ng=24 $ IC of 0.53 to 0.92 (sizing script), 240 um2 for offset and flicker noise
xm2 n2 inp tail tail sg13_hv_pmos w=240u l=1u ng=24 $ body at the tail, which keeps Vgs low at 2 V input

* mirror load
xm3 n1 n1 avss avss sg13_hv_nmos w=12u l=3u ng=2 $ IC of 12.5 at fast, 17.2 at tt, 25.8 at slow (amp_poles, extracted); 36 um2 keeps its pole at 8.3x the loop crossover
xm4 n2 n1 avss avss sg13_hv_nmos w=12u l=3u ng=2 $ matches xm3

* output stage
xm6 out vbpo avdd avdd sg13_hv_pmos w=60u l=1u ng=12 $ 12x the 20 uA diode, 240 uA
xm5 out n2 avss avss sg13_hv_nmos w=50u l=1u ng=10 $ short for a small C1 (0.29 pF in amp_poles, extracted), Vgs of xm3 at 240 uA and mid-rail

* compensation
xrc n2 nc avss rppd w=2u l=6.06u $ 750 ohm against 1/gm5 of 740 ohm at fast (amp_poles, extracted), so the zero stays in the left half-plane
xcc out nc cap_cmim w=54.19u l=54.19u $ eq. 1.37 with sigma of 3 at fast; amp_poles measures the output pole at 3.76x the crossover there, extracted

* anti-saturation clamp on n2
* While the output is clipped high, xm4 pulls n2 to avss, and the output cannot
* move until the tail has recharged n2 through Cc. xm12 holds n2 below the Vgs
* of xm5 and is off in linear operation, because xm11 copies that Vgs plus one
* overdrive over the corners.
xm10 vclamp vbpo avdd avdd sg13_hv_pmos w=5u l=1u $ one unit of xp2, 20 uA
xm11 vclamp vclamp avss avss sg13_hv_nmos w=1.04u l=1u $ four times the current density of xm5
xm12 avdd vclamp n2 avss sg13_hv_nmos w=10u l=1u ng=2 $ 0.4 nA at fast in linear operation, 0.36 V under its gate (schematic op)

* power-down clamps
xm8 n1 en_b avss avss sg13_hv_nmos w=1u l=0.45u
xm9 n2 en_b avss avss sg13_hv_nmos w=1u l=0.45u
.ends pga_amp

* pga_amp two-stage Miller amplifier
.subckt pga_amp inp fb out vbp vbpo en en_b avdd avss

* tail and input pair
xm7 tail vbp avdd avdd sg13_hv_pmos w=400u l=1u ng=40 $ 4x the bias diode, 40 uA with a saturation voltage near 0.1 V
xm1 n1 fb tail tail sg13_hv_pmos w=200u l=1u ng=20 $ gm/Id of 14 to 19 /V at 20 uA, W L of 200 um2 for offset
xm2 n2 inp tail tail sg13_hv_pmos w=200u l=1u ng=20 $ body at the tail, which keeps Vgs low at 2 V input

* mirror load
xm3 n1 n1 avss avss sg13_hv_nmos w=50u l=4u ng=4 $ strong inversion, F near 0.5, L of 4 um for first-stage gain
xm4 n2 n1 avss avss sg13_hv_nmos w=50u l=4u ng=4 $ matches xm3

* output stage
xm6 out vbpo avdd avdd sg13_hv_pmos w=60u l=1u ng=12 $ 12x the 20 uA diode, 240 uA
xm5 out n2 avss avss sg13_hv_nmos w=300u l=2u ng=30 $ 12x the W/L of xm3 at its Vgs, so no systematic offset

* compensation
xrc n2 nc avss rppd w=2u l=5.4u $ 700 ohm, above 1/gm5 at every corner (494 ohm at fast), so the zero stays in the left half-plane
xcc out nc cap_cmim w=63.2u l=63.2u $ 6 pF from eq. 1.37 with C1 near 1.5 pF
xcb out avss cparasitic c=50f $ bottom plate of xcc

* power-down clamps
xm8 n1 en_b avss avss sg13_hv_nmos w=1u l=0.45u
xm9 n2 en_b avss avss sg13_hv_nmos w=1u l=0.45u

* wire loads
xw1 tail avss cparasitic c=20f
xw2 n1 avss cparasitic c=10f
xw3 n2 avss cparasitic c=15f
xw4 out avss cparasitic c=30f
.ends pga_amp

* pga_amp two-stage Miller amplifier
.subckt pga_amp inp fb out vbp vbpo en en_b avdd avss

* tail and input pair
xm7 tail vbp avdd avdd sg13_hv_pmos w=400u l=1u ng=40
xm1 n1 fb tail tail sg13_hv_pmos w=200u l=1u ng=20
xm2 n2 inp tail tail sg13_hv_pmos w=200u l=1u ng=20

* mirror load
xm3 n1 n1 avss avss sg13_hv_nmos w=50u l=4u ng=4
xm4 n2 n1 avss avss sg13_hv_nmos w=50u l=4u ng=4

* output stage
xm6 out vbpo avdd avdd sg13_hv_pmos w=60u l=1u ng=12
xm5 out n2 avss avss sg13_hv_nmos w=300u l=2u ng=30

* compensation
xrc n2 nc avss rppd w=2u l=5.4u
xcc out nc cap_cmim w=63.2u l=63.2u
xcb out avss cparasitic c=50f

* power-down clamps
xm8 n1 en_b avss avss sg13_hv_nmos w=1u l=0.45u
xm9 n2 en_b avss avss sg13_hv_nmos w=1u l=0.45u

* wire loads
xw1 tail avss cparasitic c=20f
xw2 n1 avss cparasitic c=10f
xw3 n2 avss cparasitic c=15f
xw4 out avss cparasitic c=30f
.ends pga_amp

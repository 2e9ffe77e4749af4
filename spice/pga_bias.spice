* pga_bias reference mirror tree
.subckt pga_bias ibias vbp vbpo en en_b avdd avss

* input diode stack
xn0c ibias ibias nb avss sg13_hv_nmos w=5u l=4u $ stacked diode sets the cascode gates
xn0 nb nb avss avss sg13_hv_nmos w=5u l=4u $ unit of the tree, L of 4 um for matching

* cascoded nmos mirror, 10 uA and 20 uA
xn1 x1 nb avss avss sg13_hv_nmos w=5u l=4u $ 10 uA
xn1c vbp ibias x1 avss sg13_hv_nmos w=5u l=4u
xn2 x2 nb avss avss sg13_hv_nmos w=10u l=4u ng=2 $ 20 uA
xn2c vbpo ibias x2 avss sg13_hv_nmos w=10u l=4u ng=2

* pmos diodes for the tail and output source
xp1 vbp vbp avdd avdd sg13_hv_pmos w=101.6u l=1u ng=10 $ a quarter of the tail, 1.6 % wider to centre the tail current over the corners
xp2 vbpo vbpo avdd avdd sg13_hv_pmos w=5.07u l=1u $ a twelfth of the output source, 1.4 % wider, as xp1

* power-down clamps
xn8 ibias en_b avss avss sg13_hv_nmos w=1u l=0.45u
xn9 nb en_b avss avss sg13_hv_nmos w=1u l=0.45u
xp8 vbp en avdd avdd sg13_hv_pmos w=2u l=0.4u
xp9 vbpo en avdd avdd sg13_hv_pmos w=2u l=0.4u

* dummies at the ends of the tree row
xnd0 avss avss avss avss sg13_hv_nmos w=5u l=4u $ left of xn2
xnd1 avss avss avss avss sg13_hv_nmos w=5u l=4u $ right of xn2
.ends pga_bias

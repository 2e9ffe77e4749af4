* The cells of a bench
* pga_ladder, extracted by Magic
.subckt pga_ladder out t2 t4 t8 t16 vcm avss
X0 out net_1 avss rppd l=40u w=5.2u b=0
X1 net_1 t2 avss rppd l=40u w=5.2u b=0
Cw0 avss t2 2.5e-15
Cw1 t2 net_1 0.5f
Cw2 net_4 t2
+ 1e-15
Cw3 avss t4 7e-15
Cw4 t2 t2 9e-15
Cw5 t4 vcm 1.0e-15

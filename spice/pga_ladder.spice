* pga_ladder rppd gain network
.subckt pga_ladder out t2 t4 t8 t16 vcm avss

* out to t2, eight units
* Every unit is 5.2 um by 40 um, 2 kohm, so each ratio is a count of equal units
* and W L of 208 um2 keeps the unit sigma near 0.1 %.
xr1 out a1 avss rppd w=5.2u l=40u
xr2 a1 a2 avss rppd w=5.2u l=40u
xr3 a2 a3 avss rppd w=5.2u l=40u
xr4 a3 a4 avss rppd w=5.2u l=40u
xr5 a4 a5 avss rppd w=5.2u l=40u
xr6 a5 a6 avss rppd w=5.2u l=40u
xr7 a6 a7 avss rppd w=5.2u l=40u
xr8 a7 t2 avss rppd w=5.2u l=40u

* t2 to t4, four units
xr9 t2 b1 avss rppd w=5.2u l=40u
xr10 b1 b2 avss rppd w=5.2u l=40u
xr11 b2 b3 avss rppd w=5.2u l=40u
xr12 b3 t4 avss rppd w=5.2u l=40u

* t4 to t8, two units
xr13 t4 c1 avss rppd w=5.2u l=40u
xr14 c1 t8 avss rppd w=5.2u l=40u

* t8 to t16 and t16 to vcm, one unit each
xr15 t8 t16 avss rppd w=5.2u l=40u
xr16 t16 vcm avss rppd w=5.2u l=40u

* dummy at each end of the array, both ends on avss
* They give the end units the same neighbours as the inner ones.
xd1 avss avss avss rppd w=5.2u l=40u
xd2 avss avss avss rppd w=5.2u l=40u
.ends pga_ladder

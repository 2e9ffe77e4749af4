* overstress parser case cells
.subckt top vdd vss in
xinv mid in vdd vss inverter
xload mid vss cap_cmim w=3u l=3u
.ends top

.subckt inverter out in vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.4u $ pull up
xn out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends inverter

* pga_shift level shifter
.subckt pga_shift in out out_b avdd avss

* pull down from the core domain
xdown x in avss avss sg13_hv_nmos w=4u l=0.45u ng=2 $ pulls x to avss against xup with 1.08 V on its gate, even at sf, 3.6 V, cold

* pull up, always on
xup x avss avdd avdd sg13_hv_pmos w=0.3u l=20u $ long and narrow, so it draws about 2 uA and only while in is high

* restore avdd levels
xinv_p out x avdd avdd sg13_hv_pmos w=1u l=0.4u $ its trip point sits high, so x must fall well below mid-rail
xinv_n out x avss avss sg13_hv_nmos w=1u l=0.45u
xbuf_p out_b out avdd avdd sg13_hv_pmos w=2u l=0.4u $ drives the tap driver and the clamp gates
xbuf_n out_b out avss avss sg13_hv_nmos w=1u l=0.45u

* hold x at avdd during a supply ramp
xhold x avdd avdd avdd sg13_hv_pmos w=2u l=2u $ gate capacitance couples x to avdd before xup conducts
.ends pga_shift

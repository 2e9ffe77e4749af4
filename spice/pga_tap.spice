* pga_tap Kelvin sense gate
.subckt pga_tap tap fb sel avdd avss

* pass gate
xpass_n tap gate_n fb avss sg13_hv_nmos w=10u l=0.45u ng=2 $ carries the low taps, where xpass_p is off
xpass_p tap gate_p fb avdd sg13_hv_pmos w=30u l=0.4u ng=6 $ under 500 ohm up to 2.5 V at 3.0 V, slow

* drive pmos gate, fast off
xopen_p gate_p sel avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ strong, opens the gate in about 3 ns
xclose_n gate_p sel avss avss sg13_hv_nmos w=0.3u l=6u ng=1 $ weak, closes at least 9 ns after the other tap opens

* drive nmos gate, fast off
xopen_n gate_n gate_p avss avss sg13_hv_nmos w=1u l=0.45u ng=1 $ strong, opens the gate in about 3 ns
xclose_p gate_n gate_p avdd avdd sg13_hv_pmos w=0.3u l=6u ng=1 $ weak, delays closing
.ends pga_tap

* pga_shift level shifter
.subckt pga_shift in out out_b dvdd dvss avdd avss

* invert input on dvdd
xin_p in_b in dvdd dvdd sg13_hv_pmos w=3u l=0.4u ng=1 $ hv pmos near threshold at 1.08 V
xin_n in_b in dvss dvss sg13_hv_nmos w=1u l=0.45u ng=1

* pull down at core gate drive
xset latch_b in avss avss sg13_hv_nmos w=4u l=0.45u ng=2 $ outruns xload_b at 1.08 V, slow, cold
xreset latch in_b avss avss sg13_hv_nmos w=4u l=0.45u ng=2 $ same size as xset

* cross-coupled loads
xload_b latch_b latch avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1 $ weak, but 4x xload
xload latch latch_b avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1 $ weakest, so latch lags at power-up

* hold safe state without dvdd
xkeep_1 keep avss avdd avdd sg13_hv_pmos w=0.3u l=40u ng=1 $ always on, sub-uA only while in is high
xkeep_2 latch_b avss keep avdd sg13_hv_pmos w=0.3u l=40u ng=1 $ second half of the keeper
xclamp latch latch_b avss avss sg13_hv_nmos w=0.3u l=1u ng=1 $ small, turns off as latch_b falls

* buffer outputs from latch_b
xbuf_p out latch_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ 50 fF load
xbuf_n out latch_b avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xdrv_p out_b out avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ 50 fF load
xdrv_n out_b out avss avss sg13_hv_nmos w=1u l=0.45u ng=1
.ends pga_shift

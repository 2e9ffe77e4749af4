# Targets for the synthetic tables of tests/test_size_amp.py

[corners]
names = ["tt", "slow", "fast"]
typical = "tt"
slow = "slow"

[model]
table_vds_v = 1.0
slope_nmos = 1.3
slope_pmos = 1.3

[currents]
i0_ua = 40
i1_ua = 240
ibias_ua = 10
source_bias_ua = 20

[pair]
ic = 2.0
l_um = 1.0

[mirror]
ic_min = 2.0
l_um = 3.0

[m5]
vds_v = 1.0
l_um = 1.0

[tail]
diode_trim_pct = 0
vdsat_v = 0.1
l_um = 1.0

[source]
diode_trim_pct = 0
vdsat_v = 0.2

[bias]
nmos_ic = 2.0
nmos_l_um = 4.0

[clamp]
nmos_w_um = 1.0
nmos_l_um = 0.45
pmos_w_um = 2.0
pmos_l_um = 0.4

[antisat]
density_ratio = 4
clamp_w_um = 10.0
clamp_l_um = 1.0
finger_w_max_um = 5

[load]
cl_pf = 5.0
ladder_pf = 0.2
ladder_kohm = 32.0
wire_out_pf = 0.46
wire_n2_pf = 0.43
wire_n1_pf = 0.1

[compensation]
sigma = 3

[rc]
w_um = 2.0

[matching]
avt_nmos_mv_um = 5.0
avt_pmos_mv_um = 5.0
abeta_nmos_pct_um = 1.0
abeta_pmos_pct_um = 1.0

[grid]
size_um = 0.01
finger_w_max_um = 10.0

* pga_tap Kelvin sense gate
.subckt pga_tap tap fb sel_b other1 other2 other3 other4 avdd avss

* pass gate
xpass_n tap gate_n fb avss sg13_hv_nmos w=10u l=0.45u ng=2 $ carries the low taps, where xpass_p is off
xpass_p tap gate_p fb avdd sg13_hv_pmos w=30u l=0.4u ng=6 $ under 500 ohm up to 2.5 V at 3.0 V, slow

* interlock
* The other taps' inverted selects come in on other1 to other4. A select
* rising elsewhere opens this gate at once, and this gate closes only after
* every other select has fallen. A loop through the other gates gave
* operating points of the whole macro that did not converge.

* busy = nand(other1 to other4), high while another tap is selected
xbusy_p1 busy other1 avdd avdd sg13_hv_pmos w=0.5u l=0.4u $ raises busy within 0.5 ns of another select
xbusy_p2 busy other2 avdd avdd sg13_hv_pmos w=0.5u l=0.4u
xbusy_p3 busy other3 avdd avdd sg13_hv_pmos w=0.5u l=0.4u
xbusy_p4 busy other4 avdd avdd sg13_hv_pmos w=0.5u l=0.4u
xbusy_n1 busy other1 idle1 avss sg13_hv_nmos w=0.5u l=0.45u $ narrow, so a falling select drops little channel charge on the stack
xbusy_n2 idle1 other2 idle2 avss sg13_hv_nmos w=0.5u l=0.45u
xbusy_n3 idle2 other3 idle3 avss sg13_hv_nmos w=0.5u l=0.45u
xbusy_n4 idle3 other4 avss avss sg13_hv_nmos w=0.5u l=0.45u

* stack anchors
* An inner node of the stack floats once the devices on both sides are off,
* and the falling select that turns off the lower one takes it below avss. Each
* nmos adds gate capacitance to avss, in accumulation where it is needed.
xanchor1 avss idle1 avss avss sg13_hv_nmos w=2u l=1u
xanchor2 avss idle2 avss avss sg13_hv_nmos w=2u l=1u
xanchor3 avss idle3 avss avss sg13_hv_nmos w=2u l=1u

* gate_n = nor(sel_b, busy)
* xsource is a long pmos from avdd with its gate on avss, so its channel never
* switches and drops no charge on gate_n, and mid never floats. It charges
* gate_n slowly through the small xselect, and xwait overrides it while another
* tap is selected.
xsource mid avss avdd avdd sg13_hv_pmos w=0.3u l=8u $ gate_n reaches mid-rail about 10 ns after busy falls, longer than a decode glitch
xselect gate_n sel_b mid avdd sg13_hv_pmos w=0.3u l=0.4u
xoff gate_n sel_b avss avss sg13_hv_nmos w=1u l=0.45u $ opens the gate when its own select falls, as in power-down
xwait gate_n busy avss avss sg13_hv_nmos w=1u l=0.45u $ opens the gate within 0.5 ns of busy rising

* pmos gate drive
xpoff gate_p gate_n avdd avdd sg13_hv_pmos w=2u l=0.4u $ opens xpass_p within 0.3 ns of gate_n falling
xpon gate_p gate_n avss avss sg13_hv_nmos w=0.5u l=0.45u $ weak beside xpoff, so gate_p falls only once gate_n is past mid-rail
.ends pga_tap

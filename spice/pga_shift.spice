* pga_shift level shifter
.subckt pga_shift in out out_b avdd avss

* pull down from the core domain
xdown x in avss avss sg13_hv_nmos w=4u l=0.45u ng=2 $ pulls x to avss against xup with 1.08 V on its gate, even at sf, 3.6 V, cold

* pull up, always on
xup x avss avdd avdd sg13_hv_pmos w=0.3u l=5u $ about 6 uA, only while in is high, so x rises and out falls within 6 ns

* restore avdd levels
xinv_p out x avdd avdd sg13_hv_pmos w=1u l=0.4u $ its trip point sits high, so x must fall well below mid-rail
xinv_n out x avss avss sg13_hv_nmos w=1u l=0.45u
xbuf_p out_b out avdd avdd sg13_hv_pmos w=2u l=0.4u $ drives the tap interlocks and the clamp gates
xbuf_n out_b out avss avss sg13_hv_nmos w=1u l=0.45u

* hold x at avdd during a supply ramp
* Below about 0.7 V of avdd xup cannot charge x as fast as avdd rises, and
* without this capacitor out followed avdd up to 0.56 V at the fast corner.
* The top plate sits on avdd, because the model's series node on x kept the
* operating point of the whole macro from converging.
* The bottom plate's load on x comes from the extraction, as the model has none.
xhold avdd x cap_cmim w=3u l=3u $ 13.5 fF, several times the rest of x

* hold out at avss during a supply ramp
* The pmos devices on out couple it to avdd while avdd is below the
* thresholds, and out reached 0.35 V at the slow corner without this load.
xlow avss out cap_cmim w=4u l=4u $ 24 fF, top plate on avss, selects peak at 0.049 V in supply_order at slow (0.063 V with the extracted shifter)
.ends pga_shift

amplifier block testbench, loop gain at gain 1
.param ib=10u

* supplies and references
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vbref bref 0 {vdd}
iref bref ibias {ib}
rref bref ibias 10meg
cref bref ibias 1p
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 50
cvcm vcm 0 2p
rinp vcm inp 1k

* device under test
xbias ibias vbp vbpo en en_b avdd 0 pga_bias
xamp inp fb out vbp vbpo en_b avdd 0 pga_amp
xlad out t2 t4 t8 t16 vcm 0 pga_ladder
cload out 0 5p

* loop probe at the inverting input
vi out fb dc 0 ac 1
ii 0 out dc 0 ac 0

.control
set num_threads=1
op
let iavdd = -i(vavdd)
print iavdd v(out) v(xamp.n2) v(xamp.tail) v(vbp) v(vbpo) v(ibias)
ac dec 40 10 1g
let v1 = v(out)
let i1 = i(vi)
alter vi ac=0
alter ii ac=1
ac dec 40 10 1g
let tf = (2*(ac1.i1*v(out) - ac1.v1*i(vi)) + ac1.v1 + i(vi))
let tl = -1/(1-1/tf)
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
let ugf_mhz = ugf/1e6
print pm ugf_mhz

* open-loop gain with an ideal vcm
alter rvcm resistance=1m
alter vi ac=1
alter ii ac=0
ac dec 10 10 100
let v1 = v(out)
let i1 = i(vi)
alter vi ac=0
alter ii ac=1
ac dec 10 10 100
let tf = (2*(ac3.i1*v(out) - ac3.v1*i(vi)) + ac3.v1 + i(vi))
let tl = -1/(1-1/tf)
let tdb = db(tl)
meas ac a0_db find tdb at=10
.endc
.end

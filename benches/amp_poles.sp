amplifier poles testbench, loop open at AC, ladder at gain 1
.param ib=10u

* supplies and references
vavdd avdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
vbref bref 0 {vdd}
iref bref ibias {ib}
rref bref ibias 10meg
cref bref ibias 1p
vvcm vcm 0 {vdd/2}
vin inp vcm dc 0 ac 0

* device under test
xbias ibias vbp vbpo en en_b avdd 0 pga_bias
xamp inp fb out vbp vbpo en_b avdd 0 pga_amp
xlad out t2 t4 t8 t16 vcm 0 pga_ladder
cload out 0 5p

* Close the loop at DC only. The 1 GH and 1 F are measuring elements like a
* Tian probe, so the amplifier is open from far below its dominant pole.
lfb out fb 1e9
cfb fb 0 1

* test currents into the mirror node, the first-stage output and the output
imirror 0 xamp.n1 dc 0 ac 0
ifirst 0 xamp.n2 dc 0 ac 0
iout 0 out dc 0 ac 0

* Bias a diode of the mirror's L at 2 nA per square, deep in weak inversion,
* so that its gm/Id gives the model's slope factor at the corner.
xreplica replica replica 0 0 sg13_hv_nmos w=12u l=3u ng=2
ireplica 0 replica 8n
btemp temp 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* xm3 and the replica at their currents stepped by 1 %
* xm3 is a diode whose current follows ibias, so d ln(Id)/dVgs needs no device probe.
echo "amp_poles: operating points at 1 % above and below ibias"
alter iref dc=10.1u
alter ireplica dc=8.08n
op
echo "amp_poles_op celsius $&v(temp)"
echo "amp_poles_op mirror_high $&v(xamp.n1)"
echo "amp_poles_op replica_high $&v(replica)"
alter iref dc=9.9u
alter ireplica dc=7.92n
op
echo "amp_poles_op mirror_low $&v(xamp.n1)"
echo "amp_poles_op replica_low $&v(replica)"
alter iref dc=10u
alter ireplica dc=8n

* open-loop gain from inp
echo "amp_poles: open-loop gain"
alter vin ac=1
ac dec 40 100 1g
let ar = real(v(out))
let ai = imag(v(out))
wrdata poles_gain.txt ar ai
alter vin ac=0

* impedance of the mirror node
echo "amp_poles: mirror node"
alter imirror ac=1
ac dec 40 100 1g
let zr = real(v(xamp.n1))
let zi = imag(v(xamp.n1))
wrdata poles_mirror.txt zr zi
alter imirror ac=0

* two-port of the second stage, from n2 and from out
echo "amp_poles: second stage"
alter ifirst ac=1
ac dec 40 100 1g
let z11r = real(v(xamp.n2))
let z11i = imag(v(xamp.n2))
let z21r = real(v(out))
let z21i = imag(v(out))
wrdata poles_first.txt z11r z11i z21r z21i
alter ifirst ac=0
alter iout ac=1
ac dec 40 100 1g
let z12r = real(v(xamp.n2))
let z12i = imag(v(xamp.n2))
let z22r = real(v(out))
let z22i = imag(v(out))
wrdata poles_out.txt z12r z12i z22r z22i
.endc
.end

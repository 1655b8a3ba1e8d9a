empstat power-up into the working state

.include macro.inc
vset vset_src 0 {vset}
.param rw=100e3 code=63 powerup=1

* DISCHARGED START
* Under uic ngspice starts every node at its nodeset, which would leave the double layer
* charged to 1 V, so the nodes that carry nodesets start at 0 V as the rest do.
.ic v(WE)=0 v(RE)=0 v(CE)=0 v(VCM)=0 v(OUT)=0 v(xdut.copy)=0 v(xdut.xtia.xnet.t)=0
.ic v(xdut.xcore.xmirror.x)=0 v(xdut.xcore.xmirror.mid)=0 v(xdut.xvcm.fb)=0 v(xdut.xvcm.z)=0

.option method=gear

.control
set num_threads=1
tran 1u 10m uic
let last = length(v(VCM)) - 1
let vcm_v = v(VCM)[last]
let sum_v = v(xdut.copy)[last]
let we_v = v(WE)[last]
let re_v = v(RE)[last]
let readout_mv = (v(OUT)[last] - v(VCM)[last]) * 1e3
let icell_ua = i(vsense)[last] * 1e6
echo "vcm_v = $&vcm_v"
echo "sum_v = $&sum_v"
echo "we_v = $&we_v"
echo "re_v = $&re_v"
echo "readout_mv = $&readout_mv"
echo "icell_ua = $&icell_ua"
let vcm_mv = (vcm_v - 2 * v(tref_src)[last]) * 1e3
let sum_mv = (sum_v - vcm_v) * 1e3
let re_mv = (re_v - v(vset_src)[last]) * 1e3
let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5) * (abs(re_mv) lt 10)
echo "state_ok = $&state_ok"
print v(CE)[last] v(xdut.xcore.gate)[last] v(xdut.xcore.xmirror.ga)[last] v(xdut.xcore.xmirror.cg)[last] v(xdut.xcore.xmirror.x)[last] v(OUT)[last] v(VSET)[last]
.endc
.end

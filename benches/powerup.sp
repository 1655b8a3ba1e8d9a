empstat power-up into the working state

.include macro.inc
vset vset_src 0 {vset}
.param rw=100e3 code=63 powerup=1

.control
tran 1u 3m uic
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
print v(CE)[last] v(xdut.xcore.gate)[last] v(xdut.xcore.xmirror.ga)[last] v(xdut.xcore.xmirror.cg)[last] v(xdut.xcore.xmirror.x)[last] v(OUT)[last] v(VSET)[last]
.endc
.end

empstat cell potential against the setpoint

.include macro.inc
vset vset_src 0 {vset}

* The double layer starts polarised, so the run settles in the loop's own time.
.ic v(WE)={vweb} v(re_cell)={vset}

* The working state is reached by powering up, since Newton alone does not converge
* from a plain start at every corner (doc/failures.md, Macro).
.control
save v(WE) v(RE) v(CE) v(VCM) v(OUT) v(xdut.copy) v(xdut.xcore.gate) v(vset_src) v(tref_src) v(vweb_src) i(vsense) i(vvdd)
tran 5u 80m 0 200u

* STATE AT THE SETTLED END
let last = length(time) - 1
let icell = i(vsense)[last]
let irw = (v(WE)[last] - v(RE)[last]) / @rwe[resistance]
let vcm_mv = (v(VCM)[last] - 2 * v(tref_src)[last]) * 1e3
let sum_mv = (v(xdut.copy)[last] - v(VCM)[last]) * 1e3
let re_mv = (v(RE)[last] - v(vset_src)[last]) * 1e3
let settle_pa = abs(icell - irw) * 1e12
let state_ok = (abs(vcm_mv) lt 5) * (abs(sum_mv) lt 5) * (abs(re_mv) lt 5) * (settle_pa lt 20 + 1e9 * abs(irw))
echo "vcm_mv = $&vcm_mv"
echo "sum_mv = $&sum_mv"
echo "settle_pa = $&settle_pa"
echo "state_ok = $&state_ok"

let err = abs((v(WE)[last] - v(RE)[last]) - (v(vweb_src)[last] - v(vset_src)[last])) * 1e3
if state_ok = 0
  echo "not in the working state, so the error is printed as 1000 mV"
  let err = 1000
end
let isense_na = icell * 1e9
echo "isense_na = $&isense_na"
echo "err_mv = $&err"
.endc
.end

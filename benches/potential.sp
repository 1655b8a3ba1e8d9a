empstat cell potential against the setpoint

.include macro.inc
vset vset_src 0 {vset}

.control
op

.include state.inc
echo "vcm_mv = $&vcm_mv"
echo "sum_mv = $&sum_mv"
echo "state_ok = $&state_ok"

let err = abs((v(WE) - v(RE)) - (v(vweb_src) - v(vset_src))) * 1e3
if state_ok = 0
  echo "not in the working state, so the error is printed as 1000 mV"
  let err = 1000
end
let isense_na = i(vsense) * 1e9
echo "isense_na = $&isense_na"
echo "err_mv = $&err"
.endc
.end

empstat supply current at zero sensor current

.include macro.inc
vset vset_src 0 {vset}
.param rw=1e15

.option method=gear

.control
set num_threads=1
tran 1u 400u
meas tran idd_a avg i(vvdd) from=300u to=400u
let idd_ua = -idd_a * 1e6
let last = length(time) - 1
let vcm_mv = (v(VCM)[last] - 2 * v(tref_src)[last]) * 1e3
let sum_mv = (v(xdut.copy)[last] - v(VCM)[last]) * 1e3
let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5)
echo "state_ok = $&state_ok"
if state_ok = 0
  echo "not in the working state, so the current is printed as 1000 uA"
  let idd_ua = 1000
end
echo "idd_ua = $&idd_ua"
.endc
.end

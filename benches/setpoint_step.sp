empstat RE through setpoint steps

.include macro.inc
.param vset_step=-10m
vset vset_src 0 pwl(0 {vset} 0.5m {vset} 0.51m {vset+vset_step})
.option method=gear

* A falling VSET needs more sink current at CE, which the mirror gives. A rising step needs reverse
* current, so the loop lets go and RE relaxes through Rw Cw at the cell current over Cw.
.control
set num_threads=1
save v(RE) v(VCM) v(xdut.copy) v(tref_src) v(vset_src) vsense#branch

* CASES: Rw, step, run length
* The last case rises, and only its settling time is printed.
let cases_rw = vector(4)
let cases_step = vector(4)
let cases_length = vector(4)
let cases_rw[0] = 100e3
let cases_step[0] = -10e-3
let cases_length[0] = 5e-3
let cases_rw[1] = 10e6
let cases_step[1] = -10e-3
let cases_length[1] = 15e-3
let cases_rw[2] = 200e3
let cases_step[2] = -0.2
let cases_length[2] = 10e-3
let cases_rw[3] = 100e3
let cases_step[3] = 10e-3
let cases_length[3] = 10e-3
let step_start = 0.5e-3

foreach case 0 1 2 3
  let rw_case = cases_rw[$case]
  let step_case = cases_step[$case]
  let run_length = cases_length[$case]
  alterparam rw = $&rw_case
  alterparam vset_step = $&step_case
  reset
  tran 10u $&run_length 0 5u

  * STATE BEFORE THE STEP
  let vcm_mv = (v(VCM)[0] - 2 * v(tref_src)[0]) * 1e3
  let sum_mv = (v(xdut.copy)[0] - v(VCM)[0]) * 1e3
  let re_mv = (v(RE)[0] - v(vset_src)[0]) * 1e3
  let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5) * (abs(re_mv) lt 10)

  * SETTLING, OVERSHOOT AND SWING
  let index = vector(length(time))
  let size = abs(step_case)
  let direction = step_case / size
  let last_index = length(time) - 1
  let re_before = v(RE)[vecmax((time lt step_start) * index)]
  let target = re_before + v(vset_src)[last_index] - v(vset_src)[0]
  let after = time ge step_start
  let outside = after * (abs(v(RE) - target) gt 0.01 * size)
  let last = vecmax(outside * index)
  let settle_ms = 0
  if last > 0
    let settle_ms = (run_length - step_start) * 1e3
  end
  if last > 0 and last < last_index
    let settle_ms = (time[last + 1] - step_start) * 1e3
  end
  let beyond = vecmax(after * (v(RE) - target) * direction) / size * 100
  let overshoot_pct = (beyond + abs(beyond)) / 2
  let window = time ge run_length - 1e-3
  let swing_pct = (vecmax(window * v(RE) - (1 - window) * 10) - vecmin(window * v(RE) + (1 - window) * 10)) / size * 100
  let settled = state_ok * (settle_ms lt (run_length - step_start) * 1e3 - 1)
  let icell_before_ua = i(vsense)[0] * 1e6
  let icell_after_ua = i(vsense)[last_index] * 1e6
  let step_mv = step_case * 1e3
  echo "case Rw $&rw_case Ohm, step $&step_mv mV, cell current $&icell_before_ua uA before and $&icell_after_ua uA after"
  echo "state_ok = $&state_ok"
  if direction > 0
    let rise_settle_ms = settle_ms
    if state_ok = 0
      let rise_settle_ms = 1000
    end
    echo "rise_settle_ms = $&rise_settle_ms"
  else
    if state_ok = 0
      echo "not in the working state before the step, so overshoot and swing are printed as 1000 %"
      let overshoot_pct = 1000
      let swing_pct = 1000
    end
    echo "settle_ms = $&settle_ms"
    echo "overshoot_pct = $&overshoot_pct"
    echo "swing_pct = $&swing_pct"
    echo "settled = $&settled"
  end
end
.endc
.end

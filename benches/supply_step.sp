empstat readout and WE through supply steps at 1 uA

.include macro.inc
vset vset_src 0 {vset}
.param rw=500e3
.option method=gear

.control
set num_threads=1
save v(VDD) v(OUT) v(VCM) v(WE) v(RE) v(xdut.copy) v(tref_src) v(vset_src) vsense#branch

* STEP SEQUENCE
* From the corner's own supply down to 1.62 V where it is above, then across the range both ways.
* Each segment is long enough for the return and a last millisecond of swing.
let start = @vvdd[dc]
let segment = 4e-3
let edge = 10e-6
let first = 0.5e-3
if start > 1.621
  let levels = vector(4)
  let levels[0] = start
  let levels[1] = 1.62
  let levels[2] = 1.98
  let levels[3] = 1.62
else
  let levels = vector(3)
  let levels[0] = start
  let levels[1] = 1.98
  let levels[2] = 1.62
end
let steps = length(levels) - 1
let t1 = first
let t2 = first + edge
let t3 = first + segment
let t4 = first + segment + edge
let t5 = first + 2 * segment
let t6 = first + 2 * segment + edge
let v0 = levels[0]
let v1 = levels[1]
let v2 = levels[2]
let v3 = levels[steps]
alter @vvdd[pwl] = [ 0 $&v0 $&t1 $&v0 $&t2 $&v1 $&t3 $&v1 $&t4 $&v2 $&t5 $&v2 $&t6 $&v3 ]
let run_length = first + steps * segment

tran 10u $&run_length 0 5u

* STATE BEFORE THE FIRST STEP
let vcm_mv = (v(VCM)[0] - 2 * v(tref_src)[0]) * 1e3
let sum_mv = (v(xdut.copy)[0] - v(VCM)[0]) * 1e3
let re_mv = (v(RE)[0] - v(vset_src)[0]) * 1e3
let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5) * (abs(re_mv) lt 10)
let icell_ua = i(vsense)[0] * 1e6
echo "state_ok = $&state_ok"
echo "icell_ua = $&icell_ua"

* EACH STEP
let readout = v(OUT) - v(VCM)
let index = vector(length(time))
let k = 1
while k <= steps
  let supply_before = levels[k - 1]
  let supply_after = levels[k]
  let step_start = first + (k - 1) * segment
  let step_end = step_start + segment
  let before = readout[vecmax((time lt step_start) * index)]
  let inside = (time ge step_start) * (time le step_end)
  let outside = inside * (abs(readout - before) gt 0.01 * abs(before))
  let last = vecmax(outside * index)
  let return_ms = 0
  if last > 0
    let return_ms = segment * 1e3
  end
  if last > 0 and last < length(time) - 1
    let return_ms = (time[last + 1] - step_start) * 1e3
  end
  let dip_mv = vecmax(inside * abs(readout - before)) * 1e3
  let window = (time ge step_end - 1e-3) * (time le step_end)
  let we_pp_mv = (vecmax(window * v(WE) - (1 - window) * 10) - vecmin(window * v(WE) + (1 - window) * 10)) * 1e3
  let before_mv = before * 1e3
  if state_ok = 0
    let return_ms = 1000
    let we_pp_mv = 1000
  end
  echo "step $&supply_before V to $&supply_after V: readout $&before_mv mV before"
  echo "dip_mv = $&dip_mv"
  echo "return_ms = $&return_ms"
  echo "we_pp_mv = $&we_pp_mv"
  let k = k + 1
end
if state_ok = 0
  echo "not in the working state before the first step, so every figure is printed as 1000"
end
set working = $&state_ok

* FAST SWING AFTER THE FIRST EDGE
* The run above steps at up to 5 us and cannot see a swing of the WE driver's own loop near
* 1 MHz, so the first edge is repeated at 2 ns steps.
alter @vvdd[pwl] = [ 0 $&v0 1e-6 $&v0 11e-6 $&v1 ]
tran 1n 40u 0 2n
let window = time ge 30e-6
let we_fast_pp_mv = (vecmax(window * v(WE) - (1 - window) * 10) - vecmin(window * v(WE) + (1 - window) * 10)) * 1e3
if $working = 0
  let we_fast_pp_mv = 1000
end
echo "we_fast_pp_mv = $&we_fast_pp_mv"
.endc
.end

empstat DC current sweep at mid-scale and at a loaded code

.include macro.inc
vset vset_src 0 {vset}

* every err_pct_fs printed is judged, so the worst point sets the figure
.control
let points = 8
let icell = vector(points)
let readout = vector(points)
let states = 0
let k = 0
foreach rwval 10e6 5e6 2e6 1e6 500e3 200e3 150e3 100e3
  alterparam rw = $rwval
  reset
  op

  .include state.inc
  let states = states + state_ok

  let icell[k] = i(vsense)
  let readout[k] = v(OUT) - v(VCM)
  let ina = i(vsense) * 1e9
  let readmv = (v(OUT) - v(VCM)) * 1e3
  let err = abs(v(OUT) - v(VCM) - 100e3 * i(vsense)) / 0.5 * 100
  if state_ok = 0
    echo "point $&ina nA is not in the working state (VCM $&vcm_mv mV, summing node $&sum_mv mV, RE $&re_mv mV off)"
    let err = 1000
  end
  echo "point $&ina nA, readout $&readmv mV"
  echo "err_pct_fs = $&err"
  let k = k + 1
end

* LINEARITY AFTER ONE GAIN FIT
* Judged at any code, so the cold rows can read codes that are not the corner's own.
let gain = mean(readout * icell) / mean(icell * icell)
let fit_pct_fs = vecmax(abs(readout / gain - icell)) / 5e-6 * 100
let gain_kohm = gain / 1e3
if states < points
  let fit_pct_fs = 1000
end
echo "gain_kohm = $&gain_kohm"
echo "fit_pct_fs = $&fit_pct_fs"

* one point with a loaded code of 40
alterparam rw = 200e3
alterparam code = 40
reset
op
let loaded_rt_kohm = (v(OUT) - v(VCM)) / i(vsense) / 1e3
echo "loaded_rt_kohm = $&loaded_rt_kohm"
.endc
.end

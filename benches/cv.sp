empstat one triangular voltammetry cycle

.include macro.inc
.param rw=200e3

* VSET 0.5 -> 0.7 -> 0.3 -> 0.5 V at 1 V/s after 20 ms at rest
vset vset_src 0 pwl(0 0.5 20m 0.5 220m 0.7 620m 0.3 820m 0.5)

.option method=gear

.control
set num_threads=1
tran 100u 820m 0 200u

* STATE AT REST, before the cycle starts
meas tran vcm_rest find v(VCM) at=19m
meas tran sum_rest find v(xdut.copy) at=19m
meas tran re_rest find v(RE) at=19m
let state_ok = (abs(vcm_rest - 2 * v(tref_src)[0]) lt 20m) * (abs(sum_rest - vcm_rest) lt 5m) * (abs(re_rest - v(vset_src)[0]) lt 10m)
echo "state_ok = $&state_ok"
set rest_ok = $&state_ok
* gain fit on an even 100 us grid, error at every time point
set rawplot = $curplot
linearize
let icell = i(vsense)
let readout = v(OUT) - v(VCM)
let gain = mean(readout * icell) / mean(icell * icell)
set gain_fit = $&gain
setplot $rawplot
let icell = i(vsense)
let readout = v(OUT) - v(VCM)
let gain = $gain_fit
let err = abs(readout / gain - icell) / 5e-6 * 100
let err_pct_fs = vecmax(err)
if $rest_ok = 0
  echo "not in the working state at rest, so the error is printed as 1000 %FS"
  let err_pct_fs = 1000
end
let gain_kohm = gain / 1e3
let imin_ua = vecmin(icell) * 1e6
let imax_ua = vecmax(icell) * 1e6
echo "gain_kohm = $&gain_kohm"
echo "imin_ua = $&imin_ua"
echo "imax_ua = $&imax_ua"
echo "err_pct_fs = $&err_pct_fs"
wrdata cv.txt v(vset_src) icell readout
.endc
.end

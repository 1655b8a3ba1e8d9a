empstat DC current sweep at mid-scale and at a loaded code

.include macro.inc
vset vset_src 0 {vset}

* every err_pct_fs printed is judged, so the worst point sets the figure
.control
foreach rwval 10e6 5e6 2e6 1e6 500e3 200e3 150e3 100e3
  alterparam rw = $rwval
  reset
  op
  let ina = i(vsense) * 1e9
  let readmv = (v(OUT) - v(VCM)) * 1e3
  let err = abs(v(OUT) - v(VCM) - 100e3 * i(vsense)) / 0.5 * 100
  echo "point $&ina nA, readout $&readmv mV"
  echo "err_pct_fs = $&err"
end

* one point with a loaded code of 40
alterparam rw = 200e3
alterparam code = 40
reset
op
let loaded_rt_kohm = (v(OUT) - v(VCM)) / i(vsense) / 1e3
echo "loaded_rt_kohm = $&loaded_rt_kohm"
.endc
.end

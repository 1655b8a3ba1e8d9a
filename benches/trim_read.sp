* readings with a stored code loaded, tmode low, sensor attached

.include macro.inc
vset vset_src 0 {vset}

* one op for each sensor current and condition, written as: current, V(OUT) - V(VCM)
.control
set num_threads=1
foreach rwval 1e15 10e6 500e3 125e3 100e3
  alterparam rw = $rwval
  reset
  op
  let vcm_mv = (v(VCM) - 2 * v(tref_src)) * 1e3
  let sum_mv = (v(xdut.copy) - v(VCM)) * 1e3
  if abs(vcm_mv) > 5 | abs(sum_mv) > 5
    echo "Error: not in the working state at Rw $rwval (VCM $&vcm_mv mV, summing node $&sum_mv mV off)"
  end
  let icell = i(vsense)
  let readout = v(OUT) - v(VCM)
  echo "reading $&icell $&readout"
end
.endc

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
  .include state.inc
  * CE can only sink, so the open cell leaves RE free
  if $rwval > 1e12
    let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5)
  end
  if state_ok = 0
    echo "Error: not in the working state at Rw $rwval (VCM $&vcm_mv mV, summing node $&sum_mv mV, RE $&re_mv mV off)"
  end
  let icell = i(vsense)
  let readout = v(OUT) - v(VCM)
  echo "reading $&icell $&readout"
end
.endc

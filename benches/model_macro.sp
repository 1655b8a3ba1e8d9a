model_macro: whole macro over the DC sweep of the dcsweep bench, mid-scale code

.include macro.inc
vset vset_src 0 {vset}

* Each line gives Rw, the cell current, V(OUT) - V(VCM) and the working-state test.
.control
set num_threads=1
foreach rwval 10e6 5e6 2e6 1e6 500e3 200e3 150e3 100e3
  alterparam rw = $rwval
  reset
  op
  .include state.inc
  let icell = i(vsense)
  let readout = v(OUT) - v(VCM)
  echo "macro $rwval $&icell $&readout $&state_ok"
end
.endc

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
  let icell = i(vsense)
  let readout = v(OUT) - v(VCM)
  echo "reading $&icell $&readout"
end
.endc

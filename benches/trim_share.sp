trim point terms: tap and readout at two codes in trim mode and in operation

.include macro.inc
.param itest=0
vset vset_src 0 {vset}

* TESTER
itest 0 CE {itest}

.control
set num_threads=1
save v(OUT) v(VCM) v(xdut.third) v(TREF) v(tref_src) i(vsense)

* Each line gives the mode, the code, the tap, V(OUT), V(OUT) - V(VCM), V(VCM) - 2 V(TREF) and the cell current.
* Trim mode has no sensor and the tester's 4 uA at CE; operation has 4 uA through Rw = 125 kOhm.
foreach tmval 1 0
  if $tmval = 1
    set mode = trim
    alterparam tm = 1
    alterparam rw = 1e15
    alterparam itest = 4e-6
  else
    set mode = operation
    alterparam tm = 0
    alterparam rw = 125e3
    alterparam itest = 0
  end
  foreach codeval 32 33
    alterparam code = $codeval
    alterparam half = 0
    reset
    op
    .include state.inc
    if $tmval = 1
      let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5)
    end
    if state_ok = 0
      echo "Error: not in the working state, $mode at code $codeval (VCM $&vcm_mv mV, summing node $&sum_mv mV)"
    end
    let tap = v(xdut.third)
    let readout = v(OUT) - v(VCM)
    let vcm_error = v(VCM) - 2 * v(TREF)
    let icell = i(vsense)
    let out = v(OUT)
    echo "point $mode $codeval $&tap $&out $&readout $&vcm_error $&icell"
  end
end

* ZERO CURRENT IN OPERATION
alterparam rw = 1e15
alterparam code = 32
reset
op
let readout = v(OUT) - v(VCM)
echo "zero $&readout"
.endc

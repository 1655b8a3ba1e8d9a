model_seed: the model's mismatch-bound parameters, measured in the whole macro at one seed

.include macro.inc
.param itest=0 ifar=0
vset vset_src 0 {vset}

* TESTER AND FARADAIC CURRENT
itest 0 CE {itest}
ifar WE re_cell {ifar}

.control
set num_threads=1
save v(VDD) v(OUT) v(VCM) v(TREF) v(tref_src) v(xdut.third) v(xdut.copy) v(cmp_out) v(RE)

* BRANCHES, TRIM MODE
* Each line gives the code, the half bit and the slope of V(OUT) - V(VCM) between 3 and 4 uA
* from the tester, which leaves the TIA's offset out.
alterparam tm = 1
alterparam rw = 1e15
foreach halfval 0 1
  foreach codeval 0 1 2 4 8 16 32
    if ($halfval = 0) | ($codeval = 0)
      alterparam half = $halfval
      alterparam code = $codeval
      alterparam itest = 3e-6
      reset
      op
      let low = v(OUT) - v(VCM)
      set low = $&low
      alterparam itest = 4e-6
      reset
      op
      .include state.inc
      let state_ok = (abs(vcm_mv) lt 20) * (abs(sum_mv) lt 5)
      if state_ok = 0
        echo "Error: not in the working state at code $codeval, half $halfval"
      end
      let slope = (v(OUT) - v(VCM) - $low) / 1e-6
      echo "seed_branch $codeval $halfval $&slope"
    end
  end
end

* TAP RATIO, TRIM MODE AT CODE 32 AND 4 UA
alterparam half = 0
alterparam code = 32
reset
op
let ratio = v(xdut.third) / v(OUT)
echo "seed_ratio $&ratio"

* COMPARATOR TRIP AT THE TAP
* One strobe from the op at each tester current, as the search strobes once a trial. The
* current is bisected between 3 and 5 uA until the tap moves by less than 10 uV a step; each
* line gives the swap input and tap - TREF at the trip.
let mid = v(VDD) / 2
set mid = $&mid
alterparam strobe = 1
foreach swapval 0 1
  alterparam swap = $swapval
  set bottom = 3e-6
  set top = 5e-6
  set below = 0
  set above = 0
  repeat 16
    let middle = ($bottom + $top) / 2
    set middle = $&middle
    alterparam itest = $middle
    reset
    tran 20n 3u
    let gap = v(xdut.third)[0] - v(TREF)[0]
    let decision = v(cmp_out)[length(v(cmp_out)) - 1] gt $mid
    * the swapped comparator answers the other way round
    if $swapval = 1
      let decision = 1 - decision
    end
    if decision = 1
      set top = $middle
      set above = $&gap
    else
      set bottom = $middle
      set below = $&gap
    end
  end
  let trip = ($below + $above) / 2
  echo "seed_trip $swapval $&trip $below $above"
end
alterparam swap = 0
alterparam strobe = 0

* COPY IN OPERATION, CODE 32 WITHOUT THE HALF BRANCH
* The faradaic current at each point of the model's loop table, with Rw open, so that the
* loop sinks exactly that current at CE. Each line gives the set current, the cell current and
* V(OUT) - V(VCM).
alterparam tm = 0
alterparam itest = 0
foreach current 5e-08 7.924e-08 1.256e-07 1.991e-07 3.155e-07 5e-07 7.924e-07 1.256e-06 1.991e-06 3.155e-06 5e-06
  alterparam ifar = $current
  reset
  op
  .include state.inc
  if state_ok = 0
    echo "Error: not in the working state at $current A (VCM $&vcm_mv mV, summing node $&sum_mv mV, RE $&re_mv mV off)"
  end
  let icell = i(vsense)
  let readout = v(OUT) - v(VCM)
  echo "seed_copy $current $&icell $&readout"
end
alterparam ifar = 0

* ZERO CURRENT IN OPERATION, CODE 32 WITHOUT THE HALF BRANCH
* Each line gives V(OUT) - V(VCM) and V(VCM) - 2 V(TREF), then at 0 and 70 C with the temperature
* first. The corner's own temperature comes first, since it can't be restored here.
alterparam tm = 0
alterparam itest = 0
reset
op
let readout = v(OUT) - v(VCM)
let vcm_error = v(VCM) - 2 * v(tref_src)
echo "seed_zero_corner $&readout $&vcm_error"
foreach temperature 0 70
  option temp=$temperature
  op
  let readout = v(OUT) - v(VCM)
  let vcm_error = v(VCM) - 2 * v(tref_src)
  echo "seed_zero_temp $temperature $&readout $&vcm_error"
end
.endc

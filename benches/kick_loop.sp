empstat control loop kicked by 0.1 mV on VSET at Rw 100 kOhm and 10 MOhm

.include macro.inc
.param kick=0.1m
vset vset_src 0 pwl(0 {vset} 1u {vset} 1.01u {vset+kick})

* Trapezoidal integration throughout, because gear damps the ringing that these runs look for.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(RE) v(CE) v(WE) v(OUT) v(VCM) v(xdut.copy) v(xdut.xcore.gate) v(tref_src) v(vset_src)

* RUNS: Rw, time step, window start and end
* The fine runs look for inner loops from about 300 kHz to tens of MHz. The slow ones step at a
* thousandth of the loop's crossover period (1.9 to 2.1 kHz at 100 kOhm, 37 to 44 Hz at 10 MOhm)
* and read three to four crossover periods from about three periods after the kick.
compose runs_rw values 100e3 100e3 10e6 10e6
compose runs_step values 2n 0.5u 2n 20u
compose runs_from values 10u 1.5m 10u 72m
compose runs_to values 40u 3.5m 40u 170m
set runs_name = ( rw100k_fine rw100k_slow rw10meg_fine rw10meg_slow )
let k = 0
while k < 4
  let position = k + 1
  set run = $runs_name[$&position]
  let rw_run = runs_rw[k]
  let step_run = runs_step[k]
  let from_run = runs_from[k]
  let to_run = runs_to[k]
  alterparam rw = $&rw_run
  reset
  op

  .include state.inc
  echo "run $run: Rw $&rw_run Ohm, $&step_run s steps, window $&from_run to $&to_run s"
  echo "state_ok = $&state_ok"
  if state_ok = 0
    echo "not in the working state, so the run's ringing is printed as 1e6 uV"
    echo "ring_uv = 1e6"
  else
    tran $&step_run $&to_run $&from_run $&step_run
    wrdata kick_loop_{$run}.txt v(RE) v(CE) v(WE) v(OUT) v(xdut.xcore.gate)
  end
  let k = k + 1
end
.endc
.end

empstat regulated cascode kicked by a 1 % current step into MB's drain at 50 nA and 5 uA

.include macro.inc
vset vset_src 0 {vset}

* KICK
* A step of 1 % of the cell current into x, where the loop bench's AC probe injects. The macro
* holds CE through the cell and its WE driver, as in use.
.param kick={0.01*(vweb-vset)/rw}
ikick 0 xdut.xcore.xmirror.x pwl(0 0 1u 0 1.01u {kick})

* The runs step at 1 ns, about a thousandth of the loop's crossover period (0.48 to 1.13 MHz),
* and read 20 us from 9 us after the kick, on trapezoidal integration.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.xmirror.x) v(xdut.xcore.xmirror.cg) v(xdut.copy) v(CE) v(OUT) v(RE) v(VCM) v(tref_src) v(vset_src)

* RUNS: Rw 10 MOhm for 50 nA and 100 kOhm for 5 uA
foreach rwval 10e6 100e3
  alterparam rw = $rwval
  reset
  op

  .include state.inc
  let icell_na = i(vsense) * 1e9
  echo "run Rw $rwval Ohm: cell current $&icell_na nA"
  echo "state_ok = $&state_ok"
  if state_ok = 0
    echo "not in the working state, so the run's ringing is printed as 1e6 uV"
    echo "ring_uv = 1e6"
  else
    tran 1n 30u 10u 1n
    wrdata kick_rgc_rw{$rwval}.txt v(xdut.xcore.xmirror.x) v(xdut.xcore.xmirror.cg) v(xdut.copy) v(CE) v(OUT)
  end
end
.endc
.end

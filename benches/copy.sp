copy error of the core mirror into the TIA summing node
.include core.inc

.control
.include copy_sweep.inc
let icopy_modes = vector(2)

* STATE AT 5 UA
* the devices' saturation margins are printed by the schematic-only bench margins
alter isense dc = 5u
op
print v(ce) v(xdut.gate) v(xdut.xmirror.x) v(xdut.xmirror.mid) v(xdut.xmirror.cg) v(xdut.xmirror.tail)

* SWEEPS AT CE 0.3 AND 0.7 V
foreach setpoint 0.3 0.7
  alter vset dc = $setpoint
  let k = 0
  foreach current $currents
    alter isense dc = $current
    op
    let icopy[k] = i(vcopy)
    let k = k + 1
  end
  let err = abs(icopy - iin) / iin * 100
  let err_ce_max = vecmax(err)
  if $setpoint = 0.3
    echo "err_ce030_pct = $&err_ce_max"
  else
    echo "err_ce070_pct = $&err_ce_max"
  end
end

* TRIM MODE AGAINST OPERATION AT 4 UA
alter vset dc = 0.5
alter isense dc = 4u
op
let icopy_modes[0] = i(vcopy)
alter rc r = 1e12
alter cc c = 1e-18
alter vtm dc = $&vdd
alter vtmb dc = 0
op
let icopy_modes[1] = i(vcopy)
let trim_vs_op_pct = (icopy_modes[1] - icopy_modes[0]) / icopy_modes[0] * 100
print v(ce) v(xdut.xmirror.x)
echo "trim_vs_op_pct = $&trim_vs_op_pct"
.endc
.end

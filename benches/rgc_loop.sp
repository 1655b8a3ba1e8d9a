regulated-cascode loop gain of the core mirror
.include core.inc

* LOOP PROBE
* A current injected at cg gives B = v(x)/v(cg) through M3, and one injected at x gives
* A = v(cg)/v(x) through the regulating pair, so the loop gain is T = -A B.
iinj_cg 0 xdut.xmirror.cg dc 0 ac 1
iinj_x 0 xdut.xmirror.x dc 0 ac 0

.control
foreach current 50e-9 1e-6 5e-6
  alter isense dc = $current
  op

  alter iinj_cg acmag = 1
  alter iinj_x acmag = 0
  ac dec 20 100 1g
  let b = v(xdut.xmirror.x) / v(xdut.xmirror.cg)
  set run_cg = $curplot

  alter iinj_cg acmag = 0
  alter iinj_x acmag = 1
  ac dec 20 100 1g
  let a = v(xdut.xmirror.cg) / v(xdut.xmirror.x)
  let t = -a * {$run_cg}.b
  let tdb = db(t)
  let tph = 180 * cph(t) / pi
  meas ac ugf when tdb = 0 fall = 1
  meas ac phase_ugf find tph at = ugf
  let pm_deg = 180 + phase_ugf
  let gain_low = tdb[0]
  echo "current $current ugf $&ugf low-frequency gain $&gain_low dB"
  echo "pm_deg = $&pm_deg"
end
.endc
.end

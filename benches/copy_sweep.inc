* CURRENT SWEEP AT CE 0.5 V
* These are control lines, included inside a deck's .control section.
set currents = ( 5e-08 7.924e-08 1.256e-07 1.991e-07 3.155e-07 5e-07 7.924e-07 1.256e-06 1.991e-06 3.155e-06 5e-06 )
let points = 11
let iin = vector(points)
let icopy = vector(points)

let k = 0
foreach current $currents
  alter isense dc = $current
  op
  let iin[k] = $current
  let icopy[k] = i(vcopy)
  let k = k + 1
end
let err = abs(icopy - iin) / iin * 100
print iin icopy err

* The sweep vectors live in the const plot, whose scale is one point long.
setplot new
let iin_sweep = const.iin
let icopy_sweep = const.icopy
setscale iin_sweep
wrdata copy.txt iin_sweep icopy_sweep
setplot const

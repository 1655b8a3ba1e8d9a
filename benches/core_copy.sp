copy error of the drawn core into the TIA summing node
* The undrawn neighbours are simulated from their schematics.
.include ../build/netlist/sub/bias.spice
.include ../build/netlist/sub/tia_amp.spice
.include ../build/netlist/sub/tnet.spice
.include ../build/netlist/sub/vcm.spice
.include core.inc

.control
set num_threads=1
set currents = ( 5e-08 7.924e-08 1.256e-07 1.991e-07 3.155e-07 5e-07 7.924e-07 1.256e-06 1.991e-06 3.155e-06 5e-06 )
let points = 11
let iin = vector(points)
let icopy = vector(points)

* SWEEP AT CE 0.5 V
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
setplot new
let iin_sweep = const.iin
let icopy_sweep = const.icopy
setscale iin_sweep
wrdata copy.txt iin_sweep icopy_sweep
setplot const
.endc
.end

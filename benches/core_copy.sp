copy error of the drawn core into the TIA summing node
* The undrawn neighbours are simulated from their schematics.
.include ../build/netlist/sub/bias.spice
.include ../build/netlist/sub/tia_amp.spice
.include ../build/netlist/sub/tnet.spice
.include ../build/netlist/sub/vcm.spice
.include core.inc

.control
set num_threads=1
.include copy_sweep.inc
.endc
.end

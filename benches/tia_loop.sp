tia_loop: TIA loop gain, broken at the inverting input gate
* The loop is opened between the summing node and the gate of the input device, so
* tia_amp and tnet are placed here without the tia wrapper. The gate draws no
* current, so the inductor closes the loop at DC only and the capacitor injects the
* test signal at the gate.

* The undrawn neighbours are simulated from their schematics.
.include ../build/netlist/sub/bias.spice
.include ../build/netlist/sub/vcm.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ibv ibt bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE
vtref trefsrc 0 0.4
rtref trefsrc tref 10k
xvcm tref vcm ibv VDD VSS vcm

* TRIM BITS
.param code=0 mode=0
vt5 trim5 0 {vdd*floor(code/32)}
vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtm tm 0 {mode*vdd}
vtmb tmb 0 {(1-mode)*vdd}

* MIRROR LOAD AT THE SUMMING NODE
* A kit device sinks the copy, as MB does, so that the summing node can't be pulled below
* VSS. With an ideal sink the op fell into a dead state at code 63 and 5 uA at ss and 0 C.
.param isense=0
iref VDD nref {isense}
xmref nref nref VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xmsink in nref VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
cmirror in 0 0.1p

* TIA WITH THE LOOP OPENED
xamp vcm gate out ibt VDD VSS tia_amp
xnet in out vcm third trim5 trim4 trim3 trim2 trim1 trim0 tm tmb VDD VSS tnet
lbreak in gate 1G
cbreak inject gate 1
vinject inject 0 dc 0 ac 1

* guesses for the working state, away from the dead state at high codes
.nodeset v(out)={0.8+isense*1e5} v(in)=0.8 v(vcm)=0.8 v(gate)=0.8

.control
set num_threads=1
save v(in) v(gate)

* CASES: codes 0 and 63 in operation, code 32 in trim mode with the divider on
compose codes values 0 0 63 63 32 32
compose modes values 0 0 0 0 1 1
compose currents values 0 5e-6 0 5e-6 0 4e-6
let k = 0
while k < 6
  let c = codes[k]
  let m = modes[k]
  let i = currents[k]
  alterparam code = $&c
  alterparam mode = $&m
  alterparam isense = $&i
  reset
  ac dec 20 10 100meg
  let loopgain = -v(in)/v(gate)
  let mag = db(loopgain)
  let phase = cph(loopgain)*180/pi
  meas ac fc when mag=0
  meas ac phc find phase at=fc
  meas ac a0 find mag at=10
  let pm = 180 + phc
  echo "case code $&c mode $&m current $&i"
  echo "pm_deg = $&pm"
  let fc_khz = fc/1e3
  echo "crossover_khz = $&fc_khz"
  echo "dc_gain_db = $&a0"
  let k = k + 1
end
.endc
.end

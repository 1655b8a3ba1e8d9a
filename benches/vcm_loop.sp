vcm_loop: reference buffer loop gain over the shunt current
.include ../spice/tia.spice
* undrawn neighbours, from their schematics
.include ../build/netlist/sub/bias.spice
.include ../build/netlist/sub/tia_amp.spice
.include ../build/netlist/sub/tnet.spice
* The buffer's loop closes inside its cell, so the loop gain is taken from the
* closed loop: with the test signal at tref, T = v(fb)/(v(tref) - v(fb)), where fb
* is the string midpoint at the error amplifier's gate. This holds for a single
* loop around a differential input.

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ibv ibt bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE WITH ITS SOURCE RESISTANCE
vtref trefsrc 0 dc 0.4 ac 1
rtref trefsrc tref 10k
xvcm tref vcm ibv VDD VSS vcm

* LOAD: TIA AT CODE 63 AND WIRE
.param ishunt=0
ishunt 0 vcm {ishunt}
cwire vcm 0 0.5p
xtia in out vcm_pin third VDD VDD VDD VDD VDD VDD 0 VDD ibt VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
cmirror in 0 0.1p

* guesses for the working state, away from the dead state at high codes
.nodeset v(out)=0.8 v(in)=0.8 v(vcm)=0.8

.control
set num_threads=1
save v(tref) v(xvcm.fb) v(vcm)

* SHUNT CURRENTS: 0, 1, 3 uA and 5.7 uA, the most at code 63 and 5 uA
compose currents values 0 1e-6 3e-6 5.7e-6
let k = 0
while k < 4
  let i = currents[k]
  alterparam ishunt = $&i
  reset
  ac dec 20 10 100meg
  let loopgain = v(xvcm.fb)/(v(tref) - v(xvcm.fb))
  let mag = db(loopgain)
  let phase = cph(loopgain)*180/pi
  meas ac fc when mag=0
  meas ac phc find phase at=fc
  meas ac a0 find mag at=10
  let pm = 180 + phc
  let fc_khz = fc/1e3
  echo "case shunt current $&i"
  echo "pm_deg = $&pm"
  echo "crossover_khz = $&fc_khz"
  echo "dc_gain_db = $&a0"
  let k = k + 1
end
.endc
.end

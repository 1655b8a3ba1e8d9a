control loop gain with the transistor WE driver and the cell
.include ../spice/core.spice
.include ../spice/tia.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias

* BENCH INPUTS THROUGH 10 KOHM
vset vset_src 0 0.5
rset vset_src vset 10k
vweb web 0 1.0
rweb web web_in 10k

* CELL
rw we re_cell {rw}
cw we re_cell 1u
rc re_cell ce 1k
cc re_cell ce 1n

* LOOP BREAK
* The loop is opened at the amplifier's RE input, a gate whose impedance is high against the cell that drives it.
vinj re re_cell dc 0 ac 1

* DUT
vtm tm 0 0
vtmb tmb 0 {vdd}
xdut vset re ce out tm tmb ib_ota ib_mir VDD VSS core
xwe web_in we ib_we VDD VSS wedrv

* TIA LOAD, mid-scale code, VCM from the reference buffer
vtref tref_src 0 0.4
rtref tref_src tref 10k
xvcm tref vcm ib_vcm VDD VSS vcm
xtia tia tia_out vcm_pin third VDD VSS VSS VSS VSS VSS tm tmb ib_tia VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
vcopy tia out 0
.nodeset v(vcm)=0.8 v(tia)=0.8 v(out)=0.8
* expected state of the regulated cascode, since a failed op silently falls back to a transient op
.nodeset v(xdut.xmirror.x)=0.5 v(xdut.xmirror.cg)=1.1

.control
op
print v(we) v(re) v(ce) v(xdut.gate) i(vcopy)
* the working state holds RE at the setpoint; a failed op's transient fallback can land
* elsewhere (RE near WE at ss_cold), and a margin read there is not the circuit's
let state_ok = abs(v(re) - v(vset)) lt 0.01
if state_ok
  set working = 1
else
  set working = 0
  echo "not at the working state: RE $&v(re) V against VSET $&v(vset) V, so pm_deg is not printed"
end
ac dec 20 0.01 100meg
* MA's gm from the AC result: the copy current over the gate voltage at the lowest frequency
let gm_a = mag(i(vcopy)[0] / v(xdut.gate)[0])
print gm_a
let t = -v(re_cell) / v(re)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf_hz when tdb = 0 fall = 1
meas ac phase_ugf find tph at = ugf_hz
let pm_deg = 180 + phase_ugf
echo "ugf_hz = $&ugf_hz"
if $working = 1
  echo "pm_deg = $&pm_deg"
end

* WE DRIVER IMPEDANCE ABOVE CROSSOVER
* Where the driver's impedance exceeds the cell's, A gm_A |Z_we| must stay below 1.
let zcell = 1 / (1 / @rw[resistance] + 2 * pi * frequency * 1u * j(1))
let icell = (v(we) - v(re_cell)) / zcell
let zwe = mag(v(we) / icell)
let amp = mag(v(xdut.gate) / (v(re) - v(vset)))
let product = amp * gm_a * zwe
let above = (real(frequency) gt ugf_hz) * (zwe gt mag(zcell))
let worst_product = vecmax(product * above)
echo "worst A gm_A Z_we above crossover $&worst_product"
let zout_ok = worst_product lt 1
echo "zout_ok = $&zout_ok"
.endc
.end

model_core: copy error and electrode errors over the cell current, and the trim-mode copy

.include ../spice/core.spice
.include ../spice/tia.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias

* REFERENCES THROUGH 10 KOHM
vset vset_src 0 0.5
rset vset_src vset 10k
vweb vweb_src 0 1.0
rweb vweb_src vweb 10k
vtref tref_src 0 0.4
rtref tref_src tref 10k

* CELL CURRENT
* The cell current is forced out of WE and into CE, so each loop holds its own electrode
* and RE closes the control loop through Rc alone.
xwe vweb we ib_we VDD VSS wedrv
iwe we 0 1u
rc ce re 1k
cc ce re 1n
isense 0 ce 1u

* CORE, MID-SCALE CODE
vtm tm 0 0
vtmb tmb 0 {vdd}
xdut vset re ce tia tm tmb ib_ota ib_mir VDD VSS core

* TIA LOAD WITH VCM FROM THE REFERENCE BUFFER
xvcm tref vcm ib_vcm VDD VSS vcm
xtia sum out vcm_pin third VDD VSS VSS VSS VSS VSS tm tmb ib_tia VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
vcopy sum tia 0

* expected state, since a failed op silently falls back to a transient op
.nodeset v(vcm)=0.8 v(tia)=0.8 v(sum)=0.8 v(out)=0.9 v(we)=1.0 v(re)=0.5 v(ce)=0.5
.nodeset v(xdut.xmirror.x)=0.5 v(xdut.xmirror.cg)=1.1

.control
set num_threads=1
save v(re) v(we) v(ce) v(vcm) v(out) v(vset_src) v(vweb_src) v(tref_src) v(VDD) i(vcopy)
let supply = 0
let copy = 0
let re_error = 0
let we_error = 0

* SWEEP AT CE 0.5 V
* Each line gives the forced current, the copy, RE - VSET and WE - VWEB.
foreach current 5e-08 7.924e-08 1.256e-07 1.991e-07 3.155e-07 5e-07 7.924e-07 1.256e-06 1.991e-06 3.155e-06 5e-06
  alter isense dc = $current
  alter iwe dc = $current
  op
  let supply = v(VDD)
  let copy = i(vcopy)
  let re_error = v(re) - v(vset_src)
  let we_error = v(we) - v(vweb_src)
  echo "core $current $&copy $&re_error $&we_error"
end

* TRIM MODE AT 4 UA
* No sensor: the cell is opened and MA becomes a diode at CE.
alter isense dc = 4u
alter iwe dc = 0
alter rc r = 1e12
alter cc c = 1e-18
alter vtm dc = $&supply
alter vtmb dc = 0
op
let copy = i(vcopy)
echo "core_trim 4e-06 $&copy $&v(ce)"
.endc

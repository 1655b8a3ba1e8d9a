* core with its bias, the setpoint, Rc || Cc from RE to CE, Cw from RE to a held WE, a forced sensor
* current and its next stage:
* the TIA at mid-scale with VCM from the reference buffer

.include ../spice/core.spice
.include ../spice/tia.spice
.param isense=1u

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias
rib_we ib_we VSS 600k

* SETPOINT AND CELL
* The sensor current is forced into ce, so Rw is left out. Cw to a held WE stays in, because
* without it ce sees only MA's drain, and the control amplifier and MA oscillate near 840 kHz.
vset vset_src 0 0.5
rset vset_src vset 10k
vwe we 0 1.0
cw re we 1u
rc ce re 1k
cc ce re 1n
isense 0 ce {isense}

* DUT
vtm tm 0 0
vtmb tmb 0 {vdd}
xdut vset re ce out tm tmb ib_ota ib_mir VDD VSS core

* TIA LOAD, mid-scale code
* VCM from the reference buffer, TREF 0.4 V through 10 kOhm as in the macro
vtref tref_src 0 0.4
rtref tref_src tref 10k
xvcm tref vcm ib_vcm VDD VSS vcm
xtia tia tia_out vcm_pin third VDD VSS VSS VSS VSS VSS tm tmb ib_tia VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
vcopy tia out 0
.nodeset v(vcm)=0.8 v(tia)=0.8 v(out)=0.8
* expected state of the core, since a failed op silently falls back to a transient op
.nodeset v(xdut.xmirror.x)=0.5 v(xdut.xmirror.cg)=1.1

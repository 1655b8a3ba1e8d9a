model_trim: core and readout in trim mode, tester on CE from near 0 V, no sensor

.include ../spice/core.spice
.include ../spice/tia.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias
rib_we ib_we VSS 600k

* REFERENCES THROUGH 10 KOHM
vset vset_src 0 0.5
rset vset_src vset 10k
vtref tref_src 0 0.4
rtref tref_src tref 10k

* TESTER
* RE floats high with no sensor, so MA's gate is high and CE starts near 0 V.
rre_leak re VDD 1G
itest 0 ce_lead pwl(0 0 2u 0 2.1u 4u)
clead ce_lead VSS 200p
rlead ce_lead ce 100

* TMODE THROUGH A KIT INVERTER, AS IN THE MACRO
vtm tmode 0 pwl(0 0 3u 0 3.002u {vdd})
xtmb tmode VSS VSS VDD VDD tmb sky130_fd_sc_hd__inv_2

* CORE AND READOUT, MID-SCALE CODE
xdut vset re ce copy tmode tmb ib_ota ib_mir VDD VSS core
xvcm tref vcm ib_vcm VDD VSS vcm
xtia sum out vcm_pin third VDD VSS VSS VSS VSS VSS tmode tmb ib_tia VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
vcopy sum copy 0
xcmp third tref VSS VSS cmp_out tmode VDD VSS cmp
* the macro's wire-load estimate of the tap, between the divider and the comparator
cw_third third 0 40f

.control
set num_threads=1
save v(ce) v(out) v(vcm) v(third) i(vcopy) v(tmode)
tran 20n 100u 0 20n
* time, CE, copy, tap
wrdata model_trim.txt v(ce) i(vcopy) v(third)
.endc

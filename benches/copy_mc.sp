copy error of the core mirror at 50 nA under mismatch
.include ../spice/core.spice
.include ../spice/tia.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias
rib_we ib_we VSS 600k

* SETPOINT AND CELL
vset vset_src 0 0.5
rset vset_src vset 10k
rc ce re 1k
cc ce re 1n
isense 0 ce 50n

* DUT
vtm tm 0 0
vtmb tmb 0 {vdd}
xdut vset re ce out tm tmb ib_ota ib_mir VDD VSS core

* TIA LOAD, mid-scale code
* VCM from a bench source, as the mirror's row is about the copy alone
vvcm vcm 0 0.8
rib_vcm ib_vcm VSS 600k
xtia tia tia_out vcm third VDD VSS VSS VSS VSS VSS tm tmb ib_tia VDD VSS tia
vcopy tia out 0
.nodeset v(vcm)=0.8 v(tia)=0.8 v(out)=0.8

.control
op
let err_50n_pct = (i(vcopy) - 50n) / 50n * 100
echo "err_50n_pct = $&err_50n_pct"
.endc
.end

control amplifier offset in the core loop at 1 uA under mismatch
.include ../spice/core.spice

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias
rib_we ib_we VSS 600k
rib_vcm ib_vcm VSS 600k
rib_tia ib_tia VSS 600k

* SETPOINT AND CELL
vset vset_src 0 0.5
rset vset_src vset 10k
rc ce re 1k
cc ce re 1n
isense 0 ce 1u

* DUT
vtm tm 0 0
vtmb tmb 0 {vdd}
xdut vset re ce out tm tmb ib_ota ib_mir VDD VSS core

* TIA LOAD
vtia tia 0 0.8
vcopy tia out 0

.control
op
let offset_mv = (v(re) - v(vset)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end

.subckt core vset re ce out tm tmb ib_ota ib_mir VDD VSS
xota re vset gate ib_ota VDD VSS ota
xmirror ce gate out tm tmb ib_mir VDD VSS mirror

* wire load estimate
cgate gate VSS 50f
cce ce VSS 100f
.ends core

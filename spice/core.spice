.subckt core vset re ce out tm tmb ib_ota ib_mir VDD VSS
xota re vset gate ib_ota VDD VSS ota
xmirror ce gate out tm tmb ib_mir VDD VSS mirror
.ends core

.subckt tia in out vcm third trim5 trim4 trim3 trim2 trim1 trim0 tm half ib VDD VSS
xamp vcm in out ib VDD VSS tia_amp
xnet in out vcm third trim5 trim4 trim3 trim2 trim1 trim0 tm half VDD VSS tnet
.ends

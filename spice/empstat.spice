.subckt empstat VDD VSS WE RE CE VSET VWEB TREF OUT VCM trim5 trim4 trim3 trim2 trim1 trim0 half tmode swap cmp_clk cmp_out

* BIAS
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias

* TEST-MODE COMPLEMENT
xtmb tmode VSS VSS VDD VDD tmb sky130_fd_sc_hd__inv_2

* POTENTIOSTAT
xcore VSET RE CE copy tmode tmb ib_ota ib_mir VDD VSS core
xwe VWEB WE ib_we VDD VSS wedrv

* READOUT
xvcm TREF VCM ib_vcm VDD VSS vcm
xtia copy OUT VCM third trim5 trim4 trim3 trim2 trim1 trim0 tmode half ib_tia VDD VSS tia

* TRIM COMPARATOR
xcmp third TREF swap cmp_clk cmp_out tmode VDD VSS cmp

* WIRE LOAD ESTIMATES
cw_copy copy VSS 60f
cw_vcm VCM VSS 120f
cw_out OUT VSS 80f
cw_third third VSS 40f
cw_ce CE VSS 80f
cw_we WE VSS 80f
.ends empstat

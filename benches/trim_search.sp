* SAR trim search: empstat with empstat_trim in d_cosim, tester on CE, no sensor

.include ../spice/empstat.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.param vset=0.5 vweb=1.0 tref=0.4 itest=4u

* SUPPLIES
vvdd VDD 0 {vdd}
vvss VSS 0 0

* REFERENCES THROUGH 10 KOHM
vset vset_src 0 {vset}
rset vset_src VSET 10k
vweb vweb_src 0 {vweb}
rweb vweb_src VWEB 10k
vtref tref_src 0 {tref}
rtref tref_src TREF 10k

* TESTER
* RE floats high with no sensor, so MA's gate is high and CE starts near 0 V
rre_leak RE VDD 1G
itest 0 ce_lead pwl(0 0 4u 0 4.1u {itest})
clead ce_lead VSS 200p
rlead ce_lead CE 100

* CONTROLLER
.model ctl d_cosim simulation="ivlng" sim_args=["empstat_trim.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
vclk clk_a 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vrst rst_a 0 pwl(0 0 2u 0 2.002u {vdd})
vstart start_a 0 pwl(0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0)
vlow low_a 0 0
ain [clk_a rst_a start_a cmp_out low_a low_a low_a low_a low_a low_a low_a]
+ [clk rst_n start cmp c5 c4 c3 c2 c1 c0 load] to_digital
actl [clk rst_n start cmp c5 c4 c3 c2 c1 c0 load] [t5 t4 t3 t2 t1 t0 tm cc dn] ctl
aout [t5 t4 t3 t2 t1 t0 tm cc dn] [t5_a t4_a t3_a t2_a t1_a t0_a tm_a cc_a done] to_analog

* OUTPUT BUFFERS
xb5 t5_a VSS VSS VDD VDD trim5 sky130_fd_sc_hd__buf_2
xb4 t4_a VSS VSS VDD VDD trim4 sky130_fd_sc_hd__buf_2
xb3 t3_a VSS VSS VDD VDD trim3 sky130_fd_sc_hd__buf_2
xb2 t2_a VSS VSS VDD VDD trim2 sky130_fd_sc_hd__buf_2
xb1 t1_a VSS VSS VDD VDD trim1 sky130_fd_sc_hd__buf_2
xb0 t0_a VSS VSS VDD VDD trim0 sky130_fd_sc_hd__buf_2
xbtm tm_a VSS VSS VDD VDD tmode sky130_fd_sc_hd__buf_2
xbcc cc_a VSS VSS VDD VDD cmp_clk sky130_fd_sc_hd__buf_2
vhalf half 0 0
vswap swap 0 0

xdut VDD VSS WE RE CE VSET VWEB TREF OUT VCM trim5 trim4 trim3 trim2 trim1 trim0 half tmode swap cmp_clk cmp_out empstat

.control
set num_threads=1
tran 20n 300u
let half = v(VDD)[length(v(VDD)) - 1] / 2
let last = length(v(VDD)) - 1
let code = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let code = code + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let done_end = v(done)[last] gt half
let tmode_end = v(tmode)[last] gt half
let done_share = v(done) / v(VDD)
meas tran tdone when done_share=0.5 rise=1
let tdone_us = tdone * 1e6
echo "code = $&code"
echo "done_end = $&done_end"
echo "tmode_end = $&tmode_end"
echo "tdone_us = $&tdone_us"

* WAVEFORM FOR THE DATASHEET
let code_now = 32*(v(trim5) gt half) + 16*(v(trim4) gt half) + 8*(v(trim3) gt half)
let code_now = code_now + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
wrdata search_wave.txt v(CE) v(OUT) v(xdut.third) v(TREF) v(tmode) v(cmp_clk) v(cmp_out) v(done) code_now
.endc

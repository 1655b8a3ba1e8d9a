* SAR trim search: empstat with empstat_trim in d_cosim, tester on CE, no sensor

.include ../spice/empstat.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.param vset=0.5 vweb=1.0 tref=0.4 itest=4u
* search 0 keeps search A (swap low); search 1 races through A and keeps search B (swap high)
.param search=0
.option method=gear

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

* CLOCK
* 1 MHz, the datasheet's highest clock. For search B the clock runs at 100 MHz from after the
* settling strobe into the last wait of search A, whose decisions are then discarded, so that
* search B starts about 150 us earlier. Both switch points fall where both clocks are low.
* The fast clock gives only the 145 pulses of its window, since every edge of a source is a
* breakpoint and a free-running 100 MHz source held the whole run to sub-nanosecond steps.
.param fast_from=70.507u fast_until=71.957u
.param fast_delay={search > 0.5 ? fast_from : 1}
vclk_slow clk_slow 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vclk_fast clk_fast 0 pulse(0 {vdd} {fast_delay} 0.5n 0.5n 4.5n 10n 145)
.csparam search={search} fast_until={fast_until}
bclk clk_a 0 v = (search > 0.5 && time > fast_from && time < fast_until) ? v(clk_fast) : v(clk_slow)

* CONTROLLER
.model ctl d_cosim simulation="ivlng" sim_args=["empstat_trim.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
vrst rst_a 0 pwl(0 0 2u 0 2.002u {vdd})
vstart start_a 0 pwl(0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0)
vlow low_a 0 0
ain [clk_a rst_a start_a cmp_out low_a low_a low_a low_a low_a low_a low_a low_a]
+ [clk rst_n start cmp c6 c5 c4 c3 c2 c1 c0 load] to_digital
actl [clk rst_n start cmp c6 c5 c4 c3 c2 c1 c0 load] [t5 t4 t3 t2 t1 t0 hf sw tm cc dn fl] ctl
aout [t5 t4 t3 t2 t1 t0 hf sw tm cc dn fl] [t5_a t4_a t3_a t2_a t1_a t0_a hf_a sw_a tm_a cc_a done flag] to_analog

* MACRO
* The macro comes before every other kit device, so a mismatch seed draws the same devices
* here as in the readings and the model's block runs at that seed.
xdut VDD VSS WE RE CE VSET VWEB TREF OUT vcm_pin trim5 trim4 trim3 trim2 trim1 trim0 half tmode swap cmp_clk cmp_out empstat
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches VCM through 0 V.
vvcm_pin vcm_pin VCM 0

* OUTPUT BUFFERS
xb5 t5_a VSS VSS VDD VDD trim5 sky130_fd_sc_hd__buf_2
xb4 t4_a VSS VSS VDD VDD trim4 sky130_fd_sc_hd__buf_2
xb3 t3_a VSS VSS VDD VDD trim3 sky130_fd_sc_hd__buf_2
xb2 t2_a VSS VSS VDD VDD trim2 sky130_fd_sc_hd__buf_2
xb1 t1_a VSS VSS VDD VDD trim1 sky130_fd_sc_hd__buf_2
xb0 t0_a VSS VSS VDD VDD trim0 sky130_fd_sc_hd__buf_2
xbhf hf_a VSS VSS VDD VDD half sky130_fd_sc_hd__buf_2
xbsw sw_a VSS VSS VDD VDD swap sky130_fd_sc_hd__buf_2
xbtm tm_a VSS VSS VDD VDD tmode sky130_fd_sc_hd__buf_2
xbcc cc_a VSS VSS VDD VDD cmp_clk sky130_fd_sc_hd__buf_2


.control
set num_threads=1
save v(VDD) v(CE) v(OUT) v(xdut.third) v(TREF) v(tmode) v(cmp_clk) v(cmp_out) v(done) v(flag) v(swap) v(half)
save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* search A ends near 242 us; search B, after the fast stretch, near 302 us
if search = 0
  tran 20n 250u
else
  tran 20n 310u
end
let mid = v(VDD)[length(v(VDD)) - 1] / 2
let swap_share = v(swap) / v(VDD)
let done_share = v(done) / v(VDD)
let code_now = 32*(v(trim5) gt mid) + 16*(v(trim4) gt mid) + 8*(v(trim3) gt mid)
let code_now = code_now + 4*(v(trim2) gt mid) + 2*(v(trim1) gt mid) + (v(trim0) gt mid)
let decision = v(cmp_out) gt mid

* LAST TRIAL AND ITS DECISION
* The search's end is the swap's rise for A and done's rise for B. Just before it, the last
* trial code is still applied and the comparator holds its last decision.
if search = 0
  meas tran tend when swap_share=0.5 rise=1
else
  meas tran tswap when swap_share=0.5 rise=1
  meas tran tend when done_share=0.5 rise=1
  let tswap_us = tswap * 1e6
  echo "swap_us = $&tswap_us"
  if tswap < fast_until + 1u
    echo "Error: search A ended before the clock slowed, so search B's first wait was short"
  end
end
let tlast = tend - 250n
meas tran trial find code_now at=$&tlast
meas tran last_decision find decision at=$&tlast
let tend_us = tend * 1e6
echo "search_trial = $&trial"
echo "search_decision = $&last_decision"
echo "tend_us = $&tend_us"

* WAVEFORM FOR THE DATASHEET
if search = 0
  wrdata search_wave_a.txt v(CE) v(OUT) v(xdut.third) v(TREF) v(tmode) v(cmp_clk) v(cmp_out) v(done) code_now v(swap)
else
  wrdata search_wave_b.txt v(CE) v(OUT) v(xdut.third) v(TREF) v(tmode) v(cmp_clk) v(cmp_out) v(done) code_now v(swap)
end
.endc

* comparator trip at the tap in the whole macro, each decision strobed as the search strobes it

.include ../spice/empstat.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.param vset=0.5 vweb=1.0 tref=0.4 itest=4u code=32 swap=0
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

* TESTER, NO SENSOR
rre_leak RE VDD 1G
itest 0 ce_lead {itest}
clead ce_lead VSS 200p
rlead ce_lead CE 100

* CONTROLLER PINS
* The trial code, the mode and the swap are held. cmp_clk gives two strobes 34 us apart,
* 1 us high each, as the search's strobe, decide and 32 wait cycles at 1 MHz: the first
* leaves the comparator and its inputs in the state that a search's previous decision
* leaves, and the second is the decision that is read.
vt5 t5_a 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 t4_a 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_a 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_a 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_a 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_a 0 {vdd*(code-2*floor(code/2))}
vhf hf_a 0 0
vsw sw_a 0 {vdd*swap}
vtm tm_a 0 {vdd}
vcc cc_a 0 pulse(0 {vdd} 1u 1n 1n 999n 34u 2)

* MACRO
* The macro comes before every other kit device, so that a mismatch seed draws the same
* devices as in the trim search, whose buffers follow in the same order.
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
save v(VDD) v(VCM) v(tref_src) v(TREF) v(xdut.third) v(xdut.copy) v(cmp_out)

* BISECTION OF THE TESTER CURRENT IN EACH SWAP POSITION
* 12 decisions between 3.7 and 4.3 uA, about 5 uV at the tap at the end. Each decision is
* read where the controller reads it, one cycle after the strobe falls, and the tap is read
* just before that strobe rises. Each line gives the swap input and tap - TREF at the trip,
* then the gaps on either side.
foreach position 0 1
  alterparam swap = $position
  set bottom = 3.7e-6
  set top = 4.3e-6
  set below = 0
  set above = 0
  repeat 12
    let middle = ($bottom + $top) / 2
    set middle = "$&middle"
    alterparam itest = $middle
    reset
    op
    let vcm_mv = (v(VCM) - 2 * v(tref_src)) * 1e3
    let sum_mv = (v(xdut.copy) - v(VCM)) * 1e3
    if (abs(vcm_mv) gt 20) | (abs(sum_mv) gt 5)
      echo "Error: not in the working state at $middle A (VCM $&vcm_mv mV, summing node $&sum_mv mV off)"
    end
    tran 20n 37u
    let last = length(v(cmp_out)) - 1
    let gap_wave = v(xdut.third) - v(TREF)
    meas tran gap find gap_wave at=34.9u
    let decision = v(cmp_out)[last] gt v(VDD)[last] / 2
    * the swapped comparator answers the other way round
    if $position = 1
      let decision = 1 - decision
    end
    if decision = 1
      set top = $middle
      set above = "$&gap"
    else
      set bottom = $middle
      set below = "$&gap"
    end
  end
  if ($bottom = 3.7e-6) | ($top = 4.3e-6)
    echo "Error: trip at the end of the current window in swap position $position"
  end
  let trip = ($below + $above) / 2
  echo "strobe_trip $position $&trip $below $above"
end
.endc

.param out_start = 1.2
.param out_end = 1.2
.param ramp_start = 40u
.param ramp_time = 300u
.param tm_rise = 10n
.param clock_start = 0.5u
.param swap = 0

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
vtref tref 0 0.4
rtref tref inn 10k

* OUT/3 DIVIDER
* undrawn neighbour, from its schematic
.include ../build/netlist/sub/tnet.spice
* The T-network cell itself, so the tap has the divider's own segments, 0.6 MOhm of source
* resistance and strip capacitance. Its switch is held on from the start, and the shunt
* leg sits at the bench's VCM with the code at zero.
vout out 0 dc {out_start} pwl(0 {out_start} {ramp_start} {out_start} {ramp_start + ramp_time} {out_end})
vvcm vcm 0 0.8
vin in vcm 0
xnet in out vcm tap 0 0 0 0 0 0 VDD 0 VDD 0 tnet
* the macro's wire-load estimate of the tap, between the divider and the comparator
ctap_wire tap 0 40f

* CLOCK AND MODE
vclk clk_src 0 pulse(0 {vdd} {clock_start} 2n 2n 498n 1u)
xclk clk_src 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
vtm tm_src 0 pwl(0 0 {tm_rise} 0 {tm_rise + 2n} {vdd})
xtm tm_src 0 0 VDD VDD tm sky130_fd_sc_hd__buf_2
vswap swap 0 {vdd*swap}

* COMPARATOR AND ITS LOAD
xdut tap inn swap clk q tm VDD 0 cmp
xload q 0 0 VDD VDD q_load sky130_fd_sc_hd__buf_1

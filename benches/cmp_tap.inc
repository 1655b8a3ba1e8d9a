.param out_start = 1.2
.param out_end = 1.2
.param ramp_start = 40u
.param ramp_time = 300u
.param tm_rise = 10n
.param swap = 0

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
vtref tref 0 0.4
rtref tref inn 10k

* OUT/3 DIVIDER
* Built here from the units of the T-network cell: three 0.9 MOhm res_high_po strips and
* its trim-mode switch, so the tap has 0.6 MOhm of source resistance and the real strip
* capacitance.
vout out 0 dc {out_start} pwl(0 {out_start} {ramp_start} {out_start} {ramp_start + ramp_time} {out_end})
xrd1 out d2 0 sky130_fd_pr__res_high_po W=1 L=2831.6 mult=1
xrd2 d2 tap 0 sky130_fd_pr__res_high_po W=1 L=2831.6 mult=1
xrd3 tap d0 0 sky130_fd_pr__res_high_po W=1 L=2831.6 mult=1
xmd d0 VDD 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

* CLOCK AND MODE
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clk_src 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
vtm tm_src 0 pwl(0 0 {tm_rise} 0 {tm_rise + 2n} {vdd})
xtm tm_src 0 0 VDD VDD tm sky130_fd_sc_hd__buf_2
vswap swap 0 {vdd*swap}

* COMPARATOR AND ITS LOAD
xdut tap inn swap clk q tm VDD 0 cmp
xload q 0 0 VDD VDD q_load sky130_fd_sc_hd__buf_1

model_cmp: OUT/3 tap ratio and comparator trip point through the T-network's divider, both swap positions

.param out_start = 1.2
.param out_end = 1.2
.param swap = 0

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
vtref tref_src 0 0.4
rtref tref_src tref 10k

* T-NETWORK IN TRIM MODE, MID-SCALE CODE
* OUT is ramped by its source, so the tap moves through the divider's own 0.6 MOhm.
vvcm vcm 0 0.8
vin in vcm 0
vout out 0 dc {out_start} pwl(0 {out_start} 40u {out_start} 340u {out_end})
xnet in out vcm tap VDD 0 0 0 0 0 tm 0 VDD 0 tnet

* CLOCK AND MODE THROUGH KIT BUFFERS
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clk_src 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
vtm tm_src 0 pwl(0 0 10n 0 12n {vdd})
xtm tm_src 0 0 VDD VDD tm sky130_fd_sc_hd__buf_2
vswap swap 0 {vdd*swap}

* COMPARATOR AND ITS LOAD
xdut tap tref swap clk q tm VDD 0 cmp
xload q 0 0 VDD VDD q_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save q tap out vdd
* RISING RAMP
* 10 mV at the tap in 300 cycles after a 40 us hold, 33 uV a decision, wide enough for a
* few sigma of mismatch. The window is set with the nominal third, and the hold gives the
* tap ratio with the kickback averaged.
let half = 0
let out_low = (0.4 - 5e-3) * 3
let out_high = (0.4 + 5e-3) * 3
alterparam out_start=$&out_low
alterparam out_end=$&out_high
reset
tran 1n 340u 0 10n
let half = v(vdd)[0] / 2
let share = v(tap) / v(out)
meas tran ratio avg share from=30u to=39u
meas tran t_flip when v(q)=$&half rise=1 from=40u
let edge = 0.5e-6 + floor((t_flip - 0.5e-6) / 1e-6) * 1e-6
let out_edge = out_low + (out_high - out_low) * (edge - 40e-6) / 300e-6
let trip = ratio * out_edge - 0.4
echo "cmp_ratio $&ratio"
echo "cmp_trip $&trip $&edge"
* the next run starts a new plot, so its readings are kept as strings
set ratio_held = "$&ratio"
set half_held = "$&half"

* SAME RAMP, INPUTS SWAPPED
* The decision is inverted, so q falls where the tap crosses the trip point.
alterparam swap=1
reset
tran 1n 340u 0 10n
meas tran t_flip_swap when v(q)=$half_held fall=1 from=40u
let edge = 0.5e-6 + floor((t_flip_swap - 0.5e-6) / 1e-6) * 1e-6
let out_edge = out_low + (out_high - out_low) * (edge - 40e-6) / 300e-6
let trip = $ratio_held * out_edge - 0.4
echo "cmp_trip_swap $&trip $&edge"
.endc

model_cmp: OUT/3 tap ratio and comparator trip point through the T-network's divider, both swap positions

.param out_level = 1.2
.param swap = 0

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
vtref tref_src 0 0.4
rtref tref_src tref 10k

* T-NETWORK IN TRIM MODE, MID-SCALE CODE
* OUT is held by its source, so the tap sits behind the divider's own 0.6 MOhm.
vvcm vcm 0 0.8
vin in vcm 0
vout out 0 {out_level}
xnet in out vcm tap VDD 0 0 0 0 0 tm 0 VDD 0 tnet
* the macro's wire-load estimate of the tap, between the divider and the comparator
cw_tap tap 0 40f

* ONE STROBE, TRIM MODE THROUGH KIT BUFFERS
* The search strobes once after 32 idle cycles, in which the kickback of the last decision
* has long decayed (0.6 MOhm with the 4 pF MIM, 2.4 us). A single strobe from the settled
* operating point decides as the search does, where a comparator clocked every 1 us would
* carry each decision's residue into the next and move its trip point by millivolts.
vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 10u)
xclk clk_src 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
vtm tm_src 0 {vdd}
xtm tm_src 0 0 VDD VDD tm sky130_fd_sc_hd__buf_2
vswap swap 0 {vdd*swap}

* COMPARATOR AND ITS LOAD
xdut tap tref swap clk q tm VDD 0 cmp
xload q 0 0 VDD VDD q_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save q tap out vdd

* TAP RATIO AT THE OPERATING POINT
op
let ratio = v(tap) / v(out)
let half = v(vdd) / 2
echo "cmp_ratio $&ratio"
* each run below starts a new plot, so values that must last are kept as strings
set ratio_held = "$&ratio"
set half_held = "$&half"

* BISECTION IN EACH SWAP POSITION
* 13 single decisions between -8 and +8 mV at the tap, about 2 uV at the end. With swap
* high the decision is inverted, so q high means the tap is below the trip point.
foreach position 0 1
  alterparam swap=$position
  set low = -8e-3
  set high = 8e-3
  repeat 13
    let middle = ($low + $high) / 2
    let level = (0.4 + middle) / $ratio_held
    set middle_held = "$&middle"
    alterparam out_level=$&level
    reset
    tran 1n 3u
    let last = length(v(q)) - 1
    let above = v(q)[last] gt $half_held
    let too_high = abs(above - $position)
    if too_high
      set high = "$middle_held"
    else
      set low = "$middle_held"
    end
  end
  let trip = ($low + $high) / 2
  let width = $high - $low
  if (abs(trip) gt 7.9e-3)
    echo "Error: trip point at the end of the window in swap position $position"
  end
  if $position eq 0
    echo "cmp_trip $&trip $&width"
  else
    echo "cmp_trip_swap $&trip $&width"
  end
end
.endc

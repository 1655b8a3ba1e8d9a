comparator trip point through the OUT/3 tap and TREF, in both swap positions

.include cmp_tap.inc

.control
set num_threads=1
save q clk tap inn out vdd

* DIVIDER RATIO
op
let ratio = v(tap) / v(out)
let half = v(vdd) / 2
set ratio = "$&ratio"
set half = "$&half"

* BISECTION WITH SINGLE STROBES
* The search strobes once after 32 idle cycles, when the last decision's kickback has decayed
* (0.6 MOhm with the 4 pF MIM, 2.4 us), so each decision here is one strobe, 30 us after tm
* rises. A comparator strobed every cycle averages its kickback into a DC shift that is the
* same on both inputs, and so cannot show an unequal capacitance on them. 13 decisions
* from -8 to +8 mV at the tap end within 2 uV. With swap high the gates change places, so
* q high means the tap is below the trip point.
foreach position 0 1
  alterparam swap=$position
  echo "case swap $position"
  set low = -8e-3
  set high = 8e-3
  alterparam clock_start=30.5u
  repeat 13
    let middle = ($low + $high) / 2
    let level = (0.4 + middle) / $ratio
    set middle_held = "$&middle"
    alterparam out_start=$&level
    alterparam out_end=$&level
    reset
    tran 1n 31.5u
    let last = length(v(q)) - 1
    let above = v(q)[last] gt $half
    let too_high = abs(above - $position)
    if too_high
      set high = "$middle_held"
    else
      set low = "$middle_held"
    end
  end
  let trip_signed_mv = ($low + $high) / 2 * 1e3
  let trip_mv = abs(trip_signed_mv)
  if trip_mv > 7.9
    echo "Error: trip point at the end of the window in swap position $position"
  else
    echo "trip_signed_mv = $&trip_signed_mv"
    echo "trip_mv = $&trip_mv"
  end

  * DECISION TIME AT 1 MV
  * tm rises 10 us before the first clock edge. The gates, held at VDD until then, share
  * their charge with the input capacitors, and the tap settles from that before the first
  * decision starts from reset. The tap sits 1 mV on the side that makes q rise in this
  * position.
  let out_fixed = (0.4 + 1e-3 * (1 - 2 * $position)) / $ratio
  alterparam out_start=$&out_fixed
  alterparam out_end=$&out_fixed
  alterparam tm_rise=10u
  alterparam clock_start=20.5u
  reset
  tran 0.1n 21.5u 0 1n
  meas tran t_clock when v(clk)=$half rise=1 from=20.1u
  meas tran t_decide when v(q)=$half rise=1 from=20.1u
  let tdec_ns = (t_decide - t_clock) * 1e9
  echo "tdec_ns = $&tdec_ns"
  alterparam tm_rise=10n
  alterparam clock_start=0.5u
end
.endc
.end

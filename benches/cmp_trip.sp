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

* With swap high the gates change places, so q falls as the tap rises through TREF.
foreach position 0 1
  alterparam swap=$position
  if $position = 0
    set up = rise
    set down = fall
  else
    set up = fall
    set down = rise
  end
  echo "case swap $position"

  * COARSE RAMP
  * Every ramp holds for 40 us first (more than ten tap time constants), so the kickback
  * ripple on both inputs has reached its periodic state. 6 mV at the tap in 300 cycles
  * then finds the trip point within 0.02 mV.
  set span = 6e-3
  set center = 0
  let tap_start = 0.4 + $center - $span / 2
  let tap_end = 0.4 + $center + $span / 2
  let out_low = tap_start / $ratio
  let out_high = tap_end / $ratio
  alterparam out_start=$&out_low
  alterparam out_end=$&out_high
  alterparam ramp_time=300u
  reset
  tran 1n 340u 0 10n
  meas tran t_flip when v(q)=$half $up=1 from=40u
  let edge = 0.5e-6 + floor((t_flip - 0.5e-6) / 1e-6) * 1e-6
  let coarse = $center - $span / 2 + $span * (edge - 40e-6) / 300e-6
  set center = "$&coarse"

  * FINE RAMPS, BOTH DIRECTIONS
  * 3 mV in 600 cycles, 5 uV a decision, started well outside the trip, because a
  * comparator clocked from power-up inside its trip band keeps alternating. The tap
  * lags OUT by about 12 uV, which stays in the result. A flip within two cycles of the
  * ramp start means the trip lies outside the window, and no trip figure is printed.
  set span = 3e-3
  let tap_start = 0.4 + $center - $span / 2
  let tap_end = 0.4 + $center + $span / 2
  let out_low = tap_start / $ratio
  let out_high = tap_end / $ratio
  alterparam out_start=$&out_low
  alterparam out_end=$&out_high
  alterparam ramp_time=600u
  set out_low = "$&out_low"
  set out_high = "$&out_high"
  reset
  tran 1n 640u 0 10n
  meas tran t_flip when v(q)=$half $up=1 from=40u
  let edge = 0.5e-6 + floor((t_flip - 0.5e-6) / 1e-6) * 1e-6
  let trip_up_mv = ($center - $span / 2 + $span * (edge - 40e-6) / 600e-6) * 1e3
  set trip_up = "$&trip_up_mv"
  let inside = edge gt 42e-6
  set inside_up = "$&inside"

  alterparam out_start=$out_high
  alterparam out_end=$out_low
  reset
  tran 1n 640u 0 10n
  meas tran t_flip when v(q)=$half $down=1 from=40u
  let edge = 0.5e-6 + floor((t_flip - 0.5e-6) / 1e-6) * 1e-6
  let trip_down_mv = ($center + $span / 2 - $span * (edge - 40e-6) / 600e-6) * 1e3
  let trip_up_mv = $trip_up
  let inside = (edge gt 42e-6) * $inside_up
  let trip_signed_mv = trip_up_mv
  if abs(trip_down_mv) > abs(trip_up_mv)
    let trip_signed_mv = trip_down_mv
  end
  let trip_mv = abs(trip_signed_mv)
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  if inside > 0
    echo "trip_signed_mv = $&trip_signed_mv"
    echo "trip_mv = $&trip_mv"
  else
    echo "trip point outside the fine window"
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

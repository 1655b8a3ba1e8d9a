comparator offset under mismatch, through the OUT/3 tap and TREF, in both swap positions

.include cmp_tap.inc

.control
set num_threads=1
save q clk tap inn out vdd

op
let ratio = v(tap) / v(out)
let half = v(vdd) / 2
set ratio = "$&ratio"
set half = "$&half"

* RAMPS UP AND DOWN
* 30 mV at the tap in 600 cycles, 50 uV a decision, wide enough for a few sigma of the
* StrongARM's offset. The offset in one position is the mean of both trips. With swap
* high the gates change places, so q falls as the tap rises through TREF.
let out_low = (0.4 - 15e-3) / $ratio
let out_high = (0.4 + 15e-3) / $ratio
set out_low = "$&out_low"
set out_high = "$&out_high"
foreach position 0 1
  alterparam swap=$position
  if $position = 0
    set up = rise
    set down = fall
  else
    set up = fall
    set down = rise
  end

  alterparam out_start=$out_low
  alterparam out_end=$out_high
  alterparam ramp_time=600u
  reset
  tran 1n 640u 0 10n
  meas tran t_up when v(q)=$half $up=1 from=42u
  let trip_up_mv = (-15e-3 + 30e-3 * (t_up - 40e-6) / 600e-6) * 1e3
  set trip_up = "$&trip_up_mv"

  alterparam out_start=$out_high
  alterparam out_end=$out_low
  reset
  tran 1n 640u 0 10n
  meas tran t_down when v(q)=$half $down=1 from=42u
  let trip_down_mv = (15e-3 - 30e-3 * (t_down - 40e-6) / 600e-6) * 1e3
  let trip_up_mv = $trip_up
  let offset = (trip_up_mv + trip_down_mv) / 2
  set offset_$position = "$&offset"
  echo "case swap $position"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
end

* BOTH POSITIONS
* The comparator's own offset changes sign with the swap and leaves the mean, while an
* input-path asymmetry stays in it.
let offset_mv = $offset_0
let offset_swap_mv = $offset_1
let offset_mean_mv = (offset_mv + offset_swap_mv) / 2
let offset_half_difference_mv = (offset_mv - offset_swap_mv) / 2
echo "offset_mv = $&offset_mv"
echo "offset_swap_mv = $&offset_swap_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_half_difference_mv = $&offset_half_difference_mv"
.endc
.end

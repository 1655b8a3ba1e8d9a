comparator offset under mismatch, through the OUT/3 tap and TREF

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
* StrongARM's offset. The offset is the mean of both trips.
let out_low = (0.4 - 15e-3) / $ratio
let out_high = (0.4 + 15e-3) / $ratio
set out_low = "$&out_low"
set out_high = "$&out_high"
alterparam out_start=$&out_low
alterparam out_end=$&out_high
alterparam ramp_time=600u
reset
tran 1n 640u 0 10n
meas tran t_up when v(q)=$half rise=1 from=42u
let trip_up_mv = (-15e-3 + 30e-3 * (t_up - 40e-6) / 600e-6) * 1e3
set trip_up = "$&trip_up_mv"

alterparam out_start=$out_high
alterparam out_end=$out_low
reset
tran 1n 640u 0 10n
meas tran t_down when v(q)=$half fall=1 from=42u
let trip_down_mv = (15e-3 - 30e-3 * (t_down - 40e-6) / 600e-6) * 1e3
let trip_up_mv = $trip_up
let offset_mv = (trip_up_mv + trip_down_mv) / 2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset_mv"
.endc
.end

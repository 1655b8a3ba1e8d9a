WE driver loop gain and output impedance
* In unity feedback T = H / (1 - H), with H the closed-loop gain from in to we.

* The bias cell is simulated from its schematic where a configuration does not list it.
.include ../build/netlist/sub/bias.spice

* SUPPLIES AND BIAS
* Both drivers are biased from the bias cell: the driver in the loop from ib_we, the bare
* driver from ib_tia, another 1 uA copy of the same reference. The other outputs see a
* 600 kOhm load in place of their blocks.
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib1 ib_vcm ib2 bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_vcm ib_vcm VSS 600k

* VWEB THROUGH 10 KOHM
vweb web 0 1.0 ac 1
rweb1 web in1 10k
rweb2 web in2 10k

* DRIVER ON THE CELL
* The cell current is sunk at ce by a bench source, with the 2 pF pads of the three electrodes.
xdrv1 in1 we1 ib1 VDD VSS wedrv
rw we1 re1 10meg
cw we1 re1 1u
rc re1 ce1 1k
cc re1 ce1 1n
iload1 ce1 0 0
cpad_we we1 0 2p
cpad_re re1 0 2p
cpad_ce ce1 0 2p

* BARE DRIVER FOR THE OUTPUT IMPEDANCE
xdrv2 in2 we2 ib2 VDD VSS wedrv
iload2 we2 0 0
cpad2 we2 0 2p
iprobe 0 we2 dc 0 ac 0

.control
set num_threads=1
foreach load 0 50e-9 5e-6
  alter iload1 dc = $load
  alter iload2 dc = $load
  if $load > 0
    let rw_value = 0.5 / $load
    alter rw r = $&rw_value
  end

  * LOOP GAIN
  alter vweb acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 100meg
  let h = v(we1) / v(in1)
  let t = h / (1 - h)
  let tdb = db(t)
  let tph = 180 * cph(t) / pi
  meas ac ugf when tdb = 0 fall = 1
  meas ac phase_ugf find tph at = ugf
  let pm = 180 + phase_ugf
  print v(we1) v(xdrv1.stage1) v(xdrv1.ncas) v(xdrv1.drain1) v(xdrv1.tail)
  echo "load $load ugf $&ugf"
  echo "pm_deg = $&pm"

  * OUTPUT IMPEDANCE
  alter vweb acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 100meg
  let z = mag(v(we2))
  meas ac z45 find z at = 45
  meas ac z2k5 find z at = 2500
  if $load = 50e-9
    echo "zout_45hz_ohm = $&z45"
  end
  if $load = 5e-6
    echo "zout_2k5_ohm = $&z2k5"
  end

  * RING AFTER A KICK
  * The loop gain above is read from the closed loop and cannot show an unstable inner loop, so a
  * 0.1 mV step on VWEB is run at 2 ns steps as well.
  alter @vweb[pwl] = [ 0 1.0 1e-6 1.0 1.01e-6 1.0001 ]
  tran 1n 20u 0 2n
  * meas keeps min and max to seven digits, a microvolt at WE, so take pp instead
  meas tran ring_pp pp v(we1) from=15u to=20u
  let ring_mv = ring_pp * 1e3
  echo "ring_mv = $&ring_mv"
end
.endc
.end

WE driver kick with 2 pF to 100 nF from WE to VSS

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_vcm ib_vcm VSS 600k
rib_tia ib_tia VSS 600k

* VWEB THROUGH 10 KOHM
* The 0.1 mV step comes at 1 us.
vweb web 0 dc 1.0 ac 0 pwl(0 1.0 1e-6 1.0 1.01e-6 1.0001)
rweb web in 10k

* DRIVER ON THE CELL
* As in the loop bench: the cell current is sunk at ce by a bench source, with 2 pF pads.
xdrv in we ib_we VDD VSS wedrv
rw we re 10meg
cw we re 1u
rc re ce 1k
cc re ce 1n
iload ce 0 0
cpad_we we 0 2p
cpad_re re 0 2p
cpad_ce ce 0 2p

* LOAD AT WE
cload we VSS 2p
iprobe 0 we dc 0 ac 0

.control
set num_threads=1
save v(we)
set worst = 0
foreach load 0 50e-9 5e-6
  alter iload dc = $load
  if $load > 0
    let rw_value = 0.5 / $load
    alter rw r = $&rw_value
  end

  * INDUCTANCE OF THE DRIVER
  * The largest Im(Zout)/w from 1 kHz to 2 MHz sets each load's period, 2 pi sqrt(L C).
  alter cload c = 1e-15
  alter iprobe acmag = 1
  ac dec 20 1k 2meg
  let lz = imag(v(we)) / (2 * pi * frequency)
  meas ac l_max max lz
  set lmax = "$&l_max"
  alter iprobe acmag = 0

  foreach cap 2e-12 20e-12 200e-12 1e-9 3e-9 10e-9 30e-9 100e-9
    alter cload c = $cap

    * WINDOW
    * From five periods after the kick (at least 12 us, past the driver's own settling) for
    * five periods (at least 5 us). Every ring of the sweep has a period of at least a third of
    * this one, so steps of a 200th of it give at least 60 a cycle.
    let period = 2 * pi * sqrt($lmax * $cap)
    let delay = 5 * period
    if delay < 12e-6
      let delay = 12e-6
    end
    let span = 5 * period
    if span < 5e-6
      let span = 5e-6
    end
    let step = period / 200
    let t_from = 1e-6 + delay
    let t_to = t_from + span
    set period = "$&period"
    set step = "$&step"
    set t_from = "$&t_from"
    set t_to = "$&t_to"
    tran $step $t_to 0 $step

    * meas keeps min and max to seven digits, a microvolt at WE, so take pp instead
    meas tran we_pp pp v(we) from=$t_from to=$t_to
    let pp_mv = we_pp * 1e3
    echo "load $load cap $cap l_uh $lmax period $period pp_mv $&pp_mv"
    let worst_so_far = $worst
    if pp_mv > worst_so_far
      set worst = "$&pp_mv"
    end
    destroy all
  end
end
echo "ring_mv = $worst"
.endc
.end

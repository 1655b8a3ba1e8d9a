reference buffer kicked by 0.1 mV on TREF through 10 kOhm, at no shunt current and at 5.7 uA
.include ../spice/tia.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ibv ibt bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE WITH ITS SOURCE RESISTANCE AND THE KICK
vtref trefsrc 0 pwl(0 0.4 1u 0.4 1.01u 0.4001)
rtref trefsrc tref 10k
xvcm tref vcm ibv VDD VSS vcm

* LOAD: TIA AT CODE 63 AND WIRE
.param ishunt=0
ishunt 0 vcm {ishunt}
cwire vcm 0 0.5p
xtia in out vcm_pin third VDD VDD VDD VDD VDD VDD 0 VDD ibt VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
cmirror in 0 0.1p
.nodeset v(out)=0.8 v(in)=0.8 v(vcm)=0.8

* The run steps at 2 ns, under 1/2000 of the crossover period (114 to 246 kHz), and reads 60 us
* from 39 us after the kick, at least four periods, on trapezoidal integration.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(xvcm.fb) v(xvcm.g) v(out)

foreach current 0 5.7u
  alterparam ishunt = $current
  reset
  op
  let vcm_mv = (v(vcm) - 0.8) * 1e3
  echo "shunt current $current: VCM $&vcm_mv mV from 0.8 V"
  tran 2n 100u 40u 2n
  wrdata kick_vcm_{$current}.txt v(vcm) v(xvcm.fb) v(xvcm.g) v(out)
end
.endc
.end

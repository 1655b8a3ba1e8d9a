TIA kicked by a 1 nA step into the summing node at codes 0 and 63 and in trim mode

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ibv ibt bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE
vtref trefsrc 0 0.4
rtref trefsrc tref 10k
xvcm tref vcm ibv VDD VSS vcm

* TRIM BITS
.param code=0 mode=0
vt5 trim5 0 {vdd*floor(code/32)}
vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtm tm 0 {mode*vdd}
vtmb tmb 0 {(1-mode)*vdd}

* MIRROR LOAD AT THE SUMMING NODE, WITH THE KICK
* A kit device sinks the copy, as in tia_loop, so that the summing node can't be pulled below VSS.
.param isense=0
iref VDD nref {isense}
xmref nref nref VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xmsink in nref VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
ikick in 0 pwl(0 0 1u 0 1.01u 1n)
cmirror in 0 0.1p

* TIA
.include ../spice/tia.spice
xtia in out vcm_pin third trim5 trim4 trim3 trim2 trim1 trim0 tm tmb ibt VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
.nodeset v(out)={0.8+isense*1e5} v(in)=0.8 v(vcm)=0.8

* The run steps at 2 ns, under 1/1700 of the crossover period (56 to 286 kHz), and reads 90 us
* from 59 us after the kick, at least three periods, on trapezoidal integration.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(xtia.xamp.a) v(vcm)

* CASES: codes 0 and 63 in operation, code 32 in trim mode with the divider on
set cases = ( code0_0 code0_5u code63_0 code63_5u trim32_0 trim32_4u )
compose codes values 0 0 63 63 32 32
compose modes values 0 0 0 0 1 1
compose currents values 0 5e-6 0 5e-6 0 4e-6
let k = 0
while k < 6
  let position = k + 1
  set case = $cases[$&position]
  let c = codes[k]
  let m = modes[k]
  let i = currents[k]
  alterparam code = $&c
  alterparam mode = $&m
  alterparam isense = $&i
  reset
  op
  let sum_mv = (v(in) - v(vcm)) * 1e3
  echo "case $case: summing node $&sum_mv mV from VCM"
  tran 2n 150u 60u 2n
  wrdata kick_tia_{$case}.txt v(out) v(in) v(xtia.xamp.a)
  let k = k + 1
end
.endc
.end

model_tnet: T-network resistors and shunt conductance over all 64 codes, both modes

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* PORTS AS THE TIA HOLDS THEM
* The summing node sits at VCM and OUT 0.4 V above it, as in the ladder bench.
vvcm vcm 0 0.8
vin in vcm 0
vout out 0 1.2

* CODE, MODE AND HALF-LSB BRANCH
* The half-LSB branch is off in trim mode, as in a search, and on in operation, which
* gives the fit one column for it.
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtm tm 0 0
vhalf half 0 {vdd}

* second temperature, given by the bench as .param second_temp
vsecond second 0 {second_temp}

xdut in out vcm third trim5 trim4 trim3 trim2 trim1 trim0 tm half VDD VSS tnet

.control
set num_threads=1
let supply = 0
let second_temp = 0
let mode = 1
let k = 0
op
let supply = v(VDD)
let second_temp = v(second)

* ALL CODES, TRIM MODE THEN OPERATION
* Each line gives mode, code, R_T, and R1 and R3 from the T node. R3 is read in
* operation only, where the divider draws nothing from OUT.
while mode ge 0
  alter @vtm[dc] = mode * supply
  alter @vhalf[dc] = (1 - mode) * supply
  let k = 0
  while k lt 64
    alter @vt5[dc] = supply * (floor(k/32) - 2*floor(k/64))
    alter @vt4[dc] = supply * (floor(k/16) - 2*floor(k/32))
    alter @vt3[dc] = supply * (floor(k/8) - 2*floor(k/16))
    alter @vt2[dc] = supply * (floor(k/4) - 2*floor(k/8))
    alter @vt1[dc] = supply * (floor(k/2) - 2*floor(k/4))
    alter @vt0[dc] = supply * (k - 2*floor(k/2))
    op
    let rt = (v(out) - v(vcm)) / i(vin)
    let r1 = (v(xdut.t) - v(in)) / i(vin)
    let r3 = (v(out) - v(xdut.t)) / (-i(vout))
    echo "tnet $&mode $&k $&rt $&r1 $&r3"
    let k = k + 1
  end
  let mode = mode - 1
end

* SECOND TEMPERATURE AT CODE 32
* Run last, since the corner's own temperature can't be restored from here.
alter @vt5[dc] = supply
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
option temp=$&second_temp
op
let rt = (v(out) - v(vcm)) / i(vin)
echo "tnet_second $&second_temp $&rt"
.endc

ladder: T-network transimpedance over all 64 codes, in trim mode and in operation

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* PORTS AS THE TIA HOLDS THEM
* The summing node sits at the VCM potential and OUT 0.4 V above it, the reading at 4 uA.
* The figure is a ratio of port voltages and the current at in, so no source impedance enters.
vvcm vcm 0 0.8
vin in vcm 0
vout out 0 1.2

* CODE AND MODE
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtm tm 0 0
vtmb tmb 0 {vdd}

xdut in out vcm third trim5 trim4 trim3 trim2 trim1 trim0 tm tmb VDD VSS tnet

.control
set num_threads=1

* Every loop variable is made before the first op, in the const plot, which each op's own plot can see.
let supply = 0
let mode = 1
let k = 0
let codes = vector(64)
let rt_trim = vector(64)
let rt_operation = vector(64)
let rt_cold = 0
let rt_room = 0
let rt_hot = 0
op
let supply = v(VDD)

* ALL CODES, TRIM MODE THEN OPERATION
while mode ge 0
  alter @vtm[dc] = mode * supply
  alter @vtmb[dc] = (1 - mode) * supply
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
    if mode eq 1
      let rt_trim[k] = rt
    else
      let rt_operation[k] = rt
    end
    let k = k + 1
  end
  let mode = mode - 1
end

* The vectors live in the const plot, whose scale is one point long.
setplot new
let code = const.codes
let trim_mode = const.rt_trim
let operation = const.rt_operation
setscale code
wrdata ladder.txt trim_mode operation
setplot const

* UNTRIMMED COEFFICIENT AT CODE 32
* Run last, since the corner's own temperature can't be restored from here.
alter @vt5[dc] = supply
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
option temp=0
op
let rt_cold = (v(out) - v(vcm)) / i(vin)
option temp=27
op
let rt_room = (v(out) - v(vcm)) / i(vin)
option temp=70
op
let rt_hot = (v(out) - v(vcm)) / i(vin)
let tnet_tc = (rt_hot - rt_cold) / rt_room / 70 * 1e6
let rt_cold_kohm = rt_cold / 1e3
let rt_hot_kohm = rt_hot / 1e3
echo "rt32_0c_kohm = $&rt_cold_kohm"
echo "rt32_70c_kohm = $&rt_hot_kohm"
echo "tnet_tc_ppm_k = $&tnet_tc"
.endc
.end

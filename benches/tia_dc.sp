tia_dc: transimpedance over the trim code, divider ratio and offset
.include ../spice/tia.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD_bias VSS ib_ota ib_mir ib_we ibv ibt bias
vdd_bias VDD_bias VDD 0
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE
vtref trefsrc 0 0.4
rtref trefsrc tref 10k
xvcm tref vcmbuf ibv VDD VSS vcm
vshunt vcmbuf vcm 0

* TRIM BITS
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 mode=0
vt5 trim5 0 {b5*vdd}
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
vtm tm 0 {mode*vdd}
vtmb tmb 0 {(1-mode)*vdd}

* SENSOR CURRENT
* 0.1 uA/ms ramp, slow enough to read as DC
isens in 0 pwl(0 0 1m 0 51m 5u)
xdut in out vcm_pin third trim5 trim4 trim3 trim2 trim1 trim0 tm tmb ibt VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0

* guesses for the working state, without which the op at high codes can fail
.nodeset v(out)=0.8 v(in)=0.8 v(vcm)=0.8

.control
set num_threads=1
save v(out) v(vcm) v(in) v(third) i(vshunt) i(vdd) i(vdd_bias)

* A current sweep by dc fails to converge at most steps with both loops closed,
* so every point is read from a slow transient ramp (4 uA at 41 ms, 5 uA at 51 ms).

* MID-SCALE, OPERATION
tran 100u 52m 0 200u
let readout = v(out) - v(vcm)
let error = v(in) - v(vcm)
meas tran offset find error at=0.5m
meas tran vcm0 find v(vcm) at=0.5m
meas tran supply find i(vdd) at=0.5m
meas tran bias_supply find i(vdd_bias) at=0.5m
meas tran read32 find readout at=41m
let offset_uv = offset*1e6
let rt32 = read32/4u/1e3
echo "tia_offset_uv = $&offset_uv"
echo "vcm_v = $&vcm0"
* TIA and buffer together; the bias cell and its outputs are on vdd_bias
let iq_ua = -(supply - bias_supply) * 1e6
echo "iq_ua = $&iq_ua"
echo "rt32_kohm = $&rt32"
set rt32 = "$&rt32"

* CODE 0
alterparam b5=0
reset
tran 100u 52m 0 200u
let readout = v(out) - v(vcm)
meas tran read0 find readout at=41m
let rt0 = read0/4u/1e3
echo "rt0_kohm = $&rt0"
set rt0 = "$&rt0"

* CODE 63
alterparam b5=1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 100u 52m 0 200u
let readout = v(out) - v(vcm)
let error = v(in) - v(vcm)
let shunt = -i(vshunt)
meas tran read63 find readout at=41m
meas tran shunt5 find shunt at=51m
meas tran error5 find error at=51m
let rt63 = read63/4u/1e3
let shunt_ua = shunt5*1e6
let error5_uv = error5*1e6
echo "rt63_kohm = $&rt63"
echo "shunt_ua = $&shunt_ua"
echo "tia_error_5u_uv = $&error5_uv"
let lsb = ($&rt63 - $rt0)/63/$rt32*100
echo "lsb_pct = $&lsb"

* TRIM MODE, CODE 32
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam mode=1
reset
tran 100u 52m 0 200u
let readout = v(out) - v(vcm)
let ratio = v(third)/v(out)
meas tran read32tm find readout at=41m
meas tran ratio4 find ratio at=41m
let rt32tm = read32tm/4u/1e3
let diverr = (3*ratio4 - 1)*100
echo "rt32_tm_kohm = $&rt32tm"
echo "div_err_pct = $&diverr"
.endc
.end

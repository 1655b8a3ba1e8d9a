reference buffer, OUT/3 divider and TIA at the trim point under mismatch
.include ../spice/tia.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS ib_ota ib_mir ib_we ibv ibt bias
rib_ota ib_ota VSS 600k
rib_mir ib_mir VSS 600k
rib_we ib_we VSS 600k

* REFERENCE BUFFER
vtref trefsrc 0 0.4
rtref trefsrc tref 10k
xvcm tref vcm ibv VDD VSS vcm

* TRIM CODE 32 AND MODE
.param mode=0 isense=0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vtm tm 0 {mode*vdd}
vhalf half 0 {(1-mode)*vdd}

* MIRROR AT THE SUMMING NODE
isens in 0 {isense}
cmirror in 0 0.1p

* TIA AND THE COMPARATOR ON ITS TAP
* The comparator is idle with its clock low; in trim mode its swap switch joins the tap
* to a gate.
xdut in out vcm_pin third trim5 trim4 trim3 trim2 trim1 trim0 tm half ibt VDD VSS tia
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches vcm through 0 V.
vvcm_pin vcm_pin vcm 0
vclk clk 0 0
vswap swap 0 0
xcmp third tref swap clk q tm VDD VSS cmp

.nodeset v(out)={0.8+isense*1e5} v(in)=0.8 v(vcm)=0.8 v(xvcm.fb)=0.4

.control
set num_threads=1
save v(out) v(vcm) v(in) v(tref) v(third)

* OPERATION AT ZERO CURRENT
op
let vcm_error_mv = (v(vcm) - 2 * v(tref)) * 1e3
let zero_mv = (v(out) - v(vcm)) * 1e3
let summing_mv = (v(in) - v(vcm)) * 1e3
echo "summing_mv = $&summing_mv"
if (abs(vcm_error_mv) gt 20) or (abs(summing_mv) gt 5)
  echo "not in the working state, so both figures are printed as 1000 mV"
  let vcm_error_mv = 1000
  let zero_mv = 1000
end
echo "vcm_error_mv = $&vcm_error_mv"
echo "zero_mv = $&zero_mv"

* TRIM MODE AT 4 UA
alterparam mode=1
alterparam isense=4u
reset
op
let ratio_error_pct = (3 * v(third) / v(out) - 1) * 100
let summing_mv = (v(in) - v(vcm)) * 1e3
if abs(summing_mv) gt 5
  echo "not in the working state, so the ratio error is printed as 1000 %"
  let ratio_error_pct = 1000
end
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end

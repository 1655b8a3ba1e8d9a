empstat input-referred current noise, 1 to 10 Hz, at 1 uA

.include macro.inc
vset vset_src 0 {vset}
.param rw=500e3

* noise input: a current across the sensor cell, which the loop turns into CE current
iin WE re_cell dc 0 ac 1

.control
op
let icell_ua = i(vsense) * 1e6
echo "icell_ua = $&icell_ua"
.include state.inc
echo "state_ok = $&state_ok"
noise v(OUT, VCM) iin dec 20 1 10 1
setplot noise2
let irms_pa = inoise_total * 1e12
if op1.state_ok = 0
  echo "not in the working state, so the noise is printed as 1e6 pA"
  let irms_pa = 1e6
end
echo "irms_pa = $&irms_pa"
print all > noise2.txt

* SPECTRUM FOR THE DATASHEET
noise v(OUT, VCM) iin dec 10 0.1 10k 1
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end

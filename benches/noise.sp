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
noise v(OUT, VCM) iin dec 20 1 10 1
setplot noise2
let irms_pa = inoise_total * 1e12
echo "irms_pa = $&irms_pa"
print all > noise2.txt
.endc
.end

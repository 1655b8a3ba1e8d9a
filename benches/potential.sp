empstat cell potential against the setpoint

.include macro.inc
vset vset_src 0 {vset}

.control
op
let err = abs((v(WE) - v(RE)) - (v(vweb_src) - v(vset_src))) * 1e3
let isense = i(vsense) * 1e9
print isense v(WE) v(RE) v(CE) v(xdut.xcore.gate) v(OUT) v(VCM) v(xdut.copy) i(vvdd)
echo "err_mv = $&err"
.endc
.end

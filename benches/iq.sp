empstat supply current at zero sensor current

.include macro.inc
vset vset_src 0 {vset}
.param rw=1e15

.control
tran 1u 400u
meas tran idd_a avg i(vvdd) from=300u to=400u
let idd_ua = -idd_a * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end

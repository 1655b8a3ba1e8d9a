copy error of the core mirror at 50 nA under mismatch
.include core.inc
.param isense=50n

.control
op
let err_50n_pct = (i(vcopy) - 50n) / 50n * 100
echo "err_50n_pct = $&err_50n_pct"
.endc
.end

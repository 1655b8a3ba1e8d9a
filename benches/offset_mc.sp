control amplifier offset in the core loop at 1 uA under mismatch
.include core.inc

.control
op
let offset_mv = (v(re) - v(vset)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end

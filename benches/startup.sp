bias start-up from a 10 us supply ramp

* SUPPLY
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})

* BIAS CELL
xdut VDD 0 ota mir we vcm tia bias

* BLOCK INPUT DIODES
vm_ota ota d_ota 0
vm_mir mir d_mir 0
vm_we we d_we 0
vm_vcm vcm d_vcm 0
vm_tia tia d_tia 0
xl_ota d_ota d_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xl_mir d_mir d_mir 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xl_we d_we d_we 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xl_vcm d_vcm d_vcm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xl_tia d_tia d_tia 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
save vm_ota#branch vm_mir#branch vm_we#branch vm_vcm#branch vm_tia#branch vdd#branch

* FINAL STATE
* The op sees the supply at its DC value. It must land in the conducting state, since
* a zero-current final value would let a dead bias pass as settled.
op
let iop = vector(5)
let iop[0] = i(vm_ota)
let iop[1] = i(vm_mir)
let iop[2] = i(vm_we)
let iop[3] = i(vm_vcm)
let iop[4] = i(vm_tia)
let idd_ua = -i(vdd) * 1e6
let core_ua = idd_ua - mean(iop) * 5e6
let op_ok = 1
if vecmin(iop) < 0.6e-6
  let op_ok = 0
end
if vecmax(iop) > 1.5e-6
  let op_ok = 0
end
let i_ota_ua = iop[0] * 1e6
let i_mir_ua = iop[1] * 1e6
let i_we_ua = iop[2] * 1e6
let i_vcm_ua = iop[3] * 1e6
let i_tia_ua = iop[4] * 1e6
echo "i_ota_ua = $&i_ota_ua"
echo "i_mir_ua = $&i_mir_ua"
echo "i_we_ua = $&i_we_ua"
echo "i_vcm_ua = $&i_vcm_ua"
echo "i_tia_ua = $&i_tia_ua"
echo "op_ok = $&op_ok"
set conducting = $&op_ok
echo "idd_ua = $&idd_ua"
echo "core_ua = $&core_ua"

* RAMP
* The DC value would otherwise start the ramp run at the full supply.
alter vdd dc = 0
tran 10n 100u 0 20n
let run_us = 100
let index = vector(length(time))
let late = 0 * time
foreach branch vm_ota vm_mir vm_we vm_vcm vm_tia
  let final = op1.{$branch}#branch
  let outside = abs({$branch}#branch - final) gt 0.01 * abs(final)
  let late = late + outside
end
let last = vecmax((late gt 0) * index)
let settle_us = run_us
if last < length(time) - 1
  let settle_us = time[last + 1] * 1e6
end
if $conducting = 0
  let settle_us = run_us
end
echo "settle_us = $&settle_us"
.endc
.end

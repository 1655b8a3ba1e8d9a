bias start-up from a 10 us supply ramp, loaded by the whole macro at zero sensor current

.include macro.inc
vset vset_src 0 {vset}
.param rw=1e15 powerup=1

.option method=gear

* The bias cell stays a schematic, so its output devices can be probed by name.
.control
set num_threads=1
save @m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[id]

* FINAL STATE
* The op sees the supply at its DC value. It must land in the conducting state, since
* a zero-current final value would let a dead bias pass as settled.
op
let iop = vector(5)
let iop[0] = abs(@m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])
let iop[1] = abs(@m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[id])
let iop[2] = abs(@m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[id])
let iop[3] = abs(@m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[id])
let iop[4] = abs(@m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[id])
let i_ota_ua = iop[0] * 1e6
let i_mir_ua = iop[1] * 1e6
let i_we_ua = iop[2] * 1e6
let i_vcm_ua = iop[3] * 1e6
let i_tia_ua = iop[4] * 1e6
let op_ok = (vecmin(iop) gt 0.6e-6) * (vecmax(iop) lt 1.5e-6)
echo "i_ota_ua = $&i_ota_ua"
echo "i_mir_ua = $&i_mir_ua"
echo "i_we_ua = $&i_we_ua"
echo "i_vcm_ua = $&i_vcm_ua"
echo "i_tia_ua = $&i_tia_ua"
echo "op_ok = $&op_ok"
set conducting = $&op_ok

* RAMP
tran 10n 60u 0 100n
let run_us = 60
let index = vector(length(time))
let late = 0 * time
let late = late + (abs(abs(@m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]) - op1.iop[0]) gt 0.01 * op1.iop[0])
let late = late + (abs(abs(@m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]) - op1.iop[1]) gt 0.01 * op1.iop[1])
let late = late + (abs(abs(@m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]) - op1.iop[2]) gt 0.01 * op1.iop[2])
let late = late + (abs(abs(@m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[id]) - op1.iop[3]) gt 0.01 * op1.iop[3])
let late = late + (abs(abs(@m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[id]) - op1.iop[4]) gt 0.01 * op1.iop[4])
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

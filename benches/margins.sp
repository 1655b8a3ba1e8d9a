empstat saturation margins of the control amplifier and the mirror, schematic only
* Reads device parameters (@m), which extraction renumbers, so no row runs this deck;
* `make margins` runs it on the schematic at tt, ss_cold and ff_hot.

.include macro.inc
.param rw=10e6
vset vset_src 0 {vset} ac 1
* a forced current into CE adds to the cell's 50 nA, to set MA at 5 uA
iforce 0 CE dc 0

.control
set num_threads=1

* CONTROL AMPLIFIER AT 50 NA, RW 10 MOHM
op
let isense_na = i(vsense) * 1e9
let mc2_margin_v = @m.xdut.xcore.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mn2a_margin_v = @m.xdut.xcore.xota.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
* MN2B is the lower half of the L = 40 um sink stack and works in triode by design:
* its VDS is about 0.04 V, so its VDS less Vdsat is negative at every corner, and
* MN2A's margin (fold2 less sink2 less MN2A's Vdsat) is the stack's
let mn2b_margin_v = @m.xdut.xcore.xota.xmn2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xota.xmn2b.msky130_fd_pr__nfet_01v8[vdsat]
let gate_50n_v = v(xdut.xcore.gate)
echo "isense_na = $&isense_na"
echo "gate_50n_v = $&gate_50n_v"
echo "mc2_margin_v = $&mc2_margin_v"
echo "mn2a_margin_v = $&mn2a_margin_v"
echo "mn2b_margin_v = $&mn2b_margin_v"
print v(xdut.xcore.gate) v(xdut.xcore.xota.fold2) v(xdut.xcore.xota.sink2) v(xdut.xcore.xota.ncas) v(xdut.xcore.xota.balance)
* gain from the closed loop: the amplifier's output over its input difference, at 1 mHz
ac lin 1 1m 1m
let ota_gain_50n = mag(v(xdut.xcore.gate) / (v(VSET) - v(RE)))
echo "ota_gain_50n = $&ota_gain_50n"

* MIRROR AT 5 UA, CE 0.5 V
alter iforce dc = 4.95u
op
let isense_ua = (i(vsense) + 4.95u) * 1e6
let ma_vdsat_v = @m.xdut.xcore.xmirror.xma.msky130_fd_pr__nfet_01v8[vdsat]
let ma_margin_v = @m.xdut.xcore.xmirror.xma.msky130_fd_pr__nfet_01v8[vds] - ma_vdsat_v
let mb_margin_v = @m.xdut.xcore.xmirror.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let m3a_margin_v = @m.xdut.xcore.xmirror.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xmirror.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let load_margin = abs(@m.xdut.xcore.xmirror.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmirror.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin = @m.xdut.xcore.xmirror.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let track_margin_v = min(load_margin, tail_margin)
echo "isense_ua = $&isense_ua"
echo "ma_vdsat_v = $&ma_vdsat_v"
echo "ma_margin_v = $&ma_margin_v"
echo "mb_margin_v = $&mb_margin_v"
echo "m3a_margin_v = $&m3a_margin_v"
echo "track_margin_v = $&track_margin_v"
print v(CE) v(xdut.xcore.gate) v(xdut.xcore.xmirror.x) v(xdut.xcore.xmirror.mid) v(xdut.xcore.xmirror.cg) v(xdut.xcore.xmirror.tail)
.endc
.end

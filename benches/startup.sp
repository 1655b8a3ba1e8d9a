bias start-up from a 10 us supply ramp, loaded by the whole macro at zero sensor current

* UNDRAWN NEIGHBOURS
* A configuration that lists a cell drops its copy here.
.include ../build/netlist/sub/ota.spice
.include ../build/netlist/sub/mirror.spice
.include ../build/netlist/sub/wedrv.spice
.include ../build/netlist/sub/vcm.spice
.include ../build/netlist/sub/tia_amp.spice
.include ../build/netlist/sub/tnet.spice
.include ../build/netlist/sub/cmp.spice
.include ../spice/core.spice
.include ../spice/tia.spice

* MACRO WITH PROBED BIAS LINES
* The drawn bias cell's devices are renumbered by extraction, so its output currents are read
* from 0 V sources in series with its five outputs. This is the top level of spice/empstat.spice
* with those sources added, and it must be kept equal to that file.
.subckt empstat_probed VDD VSS WE RE CE VSET VWEB TREF OUT VCM trim5 trim4 trim3 trim2 trim1 trim0 half tmode swap cmp_clk cmp_out
xbias VDD VSS out_ota out_mir out_we out_vcm out_tia bias
vp_ota out_ota ib_ota 0
vp_mir out_mir ib_mir 0
vp_we out_we ib_we 0
vp_vcm out_vcm ib_vcm 0
vp_tia out_tia ib_tia 0
xtmb tmode VSS VSS VDD VDD tmb sky130_fd_sc_hd__inv_2
xcore VSET RE CE copy tmode tmb ib_ota ib_mir VDD VSS core
xwe VWEB WE ib_we VDD VSS wedrv
xvcm TREF VCM ib_vcm VDD VSS vcm
xtia copy OUT VCM third trim5 trim4 trim3 trim2 trim1 trim0 tmode half ib_tia VDD VSS tia
xcmp third TREF swap cmp_clk cmp_out tmode VDD VSS cmp
cw_copy copy VSS 60f
cw_vcm VCM VSS 120f
cw_out OUT VSS 80f
cw_third third VSS 40f
cw_ce CE VSS 80f
cw_we WE VSS 80f
.ends empstat_probed

* BENCH
* As benches/macro.inc, with the supply ramped from 0 V over 10 us and no sensor current.
.param vset=0.5 vweb=1.0 tref=0.4 code=32 half=1 tm=0 swap=0
.param rw=1e15 cw=1u rc=1k cc=1n
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vvss VSS 0 0
vset vset_src 0 {vset}
rset vset_src VSET 10k
vweb vweb_src 0 {vweb}
rweb vweb_src VWEB 10k
vtref tref_src 0 {tref}
rtref tref_src TREF 10k
rwe WE re_cell {rw}
cwe WE re_cell {cw}
vre re_cell RE 0
rce re_cell ce_cell {rc}
cce re_cell ce_cell {cc}
vsense ce_cell CE 0
et5 trim5 0 VDD 0 {floor(code/32)-2*floor(code/64)}
et4 trim4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
et3 trim3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
et2 trim2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
et1 trim1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
et0 trim0 0 VDD 0 {code-2*floor(code/2)}
ehalf half 0 VDD 0 {half}
etm tmode 0 VDD 0 {tm}
eswap swap 0 VDD 0 {swap}
vclk cmp_clk 0 0
.nodeset v(WE)={vweb} v(RE)={vset} v(CE)={vset} v(VCM)={2*tref} v(xdut.copy)={2*tref}
.nodeset v(OUT)={2*tref} v(xdut.xtia.xnet.t)={2*tref}
.nodeset v(xdut.xcore.xmirror.x)={vset} v(xdut.xcore.xmirror.mid)={vset+0.05} v(xdut.xvcm.fb)={tref} v(xdut.xvcm.z)={2*tref}
xdut VDD VSS WE RE CE VSET VWEB TREF OUT vcm_pin trim5 trim4 trim3 trim2 trim1 trim0 half tmode swap cmp_clk cmp_out empstat_probed
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches VCM through 0 V.
vvcm_pin vcm_pin VCM 0
ccmp cmp_out VSS 5f

.option method=gear

.control
set num_threads=1
save i(v.xdut.vp_ota) i(v.xdut.vp_mir) i(v.xdut.vp_we) i(v.xdut.vp_vcm) i(v.xdut.vp_tia)

* FINAL STATE
* The op sees the supply at its DC value. It must land in the conducting state, since
* a zero-current final value would let a dead bias pass as settled.
op
let iop = vector(5)
let iop[0] = abs(i(v.xdut.vp_ota))
let iop[1] = abs(i(v.xdut.vp_mir))
let iop[2] = abs(i(v.xdut.vp_we))
let iop[3] = abs(i(v.xdut.vp_vcm))
let iop[4] = abs(i(v.xdut.vp_tia))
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
let late = late + (abs(abs(i(v.xdut.vp_ota)) - op1.iop[0]) gt 0.01 * op1.iop[0])
let late = late + (abs(abs(i(v.xdut.vp_mir)) - op1.iop[1]) gt 0.01 * op1.iop[1])
let late = late + (abs(abs(i(v.xdut.vp_we)) - op1.iop[2]) gt 0.01 * op1.iop[2])
let late = late + (abs(abs(i(v.xdut.vp_vcm)) - op1.iop[3]) gt 0.01 * op1.iop[3])
let late = late + (abs(abs(i(v.xdut.vp_tia)) - op1.iop[4]) gt 0.01 * op1.iop[4])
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

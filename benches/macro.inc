* empstat with the bench's references, sensor cell and static trim code

.include ../spice/empstat.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.param vset=0.5 vweb=1.0 tref=0.4 code=32 half=1 tm=0 swap=0
.param rw=1e6 cw=1u rc=1k cc=1n
* strobe 1 clocks the comparator once, at 1 us for 1 us. Without it the pulse lies beyond every
* run, because each edge of a source is a breakpoint that would hold the long transients to
* nanosecond steps.
.param strobe=0
.param strobe_delay={strobe > 0.5 ? 1u : 1e3}
* powerup 1 ramps the supply from 0 V over 10 us
.param powerup=0

* SUPPLIES
vvdd VDD 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 10u {vdd})
vvss VSS 0 0

* REFERENCES THROUGH 10 KOHM (each deck drives vset_src)
rset vset_src VSET 10k
vweb vweb_src 0 {vweb}
rweb vweb_src VWEB 10k
vtref tref_src 0 {tref}
rtref tref_src TREF 10k

* SENSOR CELL
rwe WE re_cell {rw}
cwe WE re_cell {cw}
vre re_cell RE 0
rce re_cell ce_cell {rc}
cce re_cell ce_cell {cc}
vsense ce_cell CE 0

* STATIC CODE AND MODE
* The controller's outputs swing to the supply, so they follow VDD through ramps and steps.
et5 trim5 0 VDD 0 {floor(code/32)-2*floor(code/64)}
et4 trim4 0 VDD 0 {floor(code/16)-2*floor(code/32)}
et3 trim3 0 VDD 0 {floor(code/8)-2*floor(code/16)}
et2 trim2 0 VDD 0 {floor(code/4)-2*floor(code/8)}
et1 trim1 0 VDD 0 {floor(code/2)-2*floor(code/4)}
et0 trim0 0 VDD 0 {code-2*floor(code/2)}
ehalf half 0 VDD 0 {half}
etm tmode 0 VDD 0 {tm}
eswap swap 0 VDD 0 {swap}
vclk cmp_clk 0 pulse(0 {vdd} {strobe_delay} 2n 2n 1u 10u 1)

* EXPECTED OPERATING POINT
* Only nodes whose working value follows from the bench are set: the loop targets, the
* TIA output from the cell current and a rough R_T(code), the tap and the copy drain.
.nodeset v(WE)={vweb} v(RE)={vset} v(CE)={vset} v(VCM)={2*tref} v(xdut.copy)={2*tref}
.nodeset v(OUT)={2*tref + (vweb-vset)/rw*(76e3+740*code)} v(xdut.xtia.xnet.t)={2*tref + (vweb-vset)/rw*30e3}
.nodeset v(xdut.xcore.xmirror.x)={vset} v(xdut.xcore.xmirror.mid)={vset+0.05} v(xdut.xvcm.fb)={tref} v(xdut.xvcm.z)={2*tref}

xdut VDD VSS WE RE CE VSET VWEB TREF OUT vcm_pin trim5 trim4 trim3 trim2 trim1 trim0 half tmode swap cmp_clk cmp_out empstat
* signoff reads a net named after a drawn cell in an instance line as an instance of
* that cell and rewrites the probes below it, so this pin reaches VCM through 0 V.
vvcm_pin vcm_pin VCM 0
ccmp cmp_out VSS 5f

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GATE} -300 -660 0 0 0.3 0.3 {}
T {rst high resets and stops the tail, and it stays high while tm is low} -300 -620 0 0 0.2 0.2 {}
T {STRONGARM} 0 -660 0 0 0.3 0.3 {}
T {standard pfet, L 0.5: it is the only device between
VDD and the reset pair, so its leakage is the idle current} 260 -590 0 0 0.2 0.2 {}
T {standard pfets of 256 um2 each, since lvt ones
mismatch 1.9 times as much for the same area} 20 -480 0 0 0.2 0.2 {}
T {cross-coupled pairs, sized for matching
rather than speed} 380 -200 0 0 0.2 0.2 {}
T {reset to VSS while rst is high, MR1 and MR2 at 2/0.5
because their Vt mismatch moved the trip by over 1 mV} -60 -140 0 0 0.2 0.2 {}
T {INPUT CAPACITORS} -300 -60 0 0 0.3 0.3 {}
T {4 pF each, equal on both inputs so kickback is common mode} -300 80 0 0 0.2 0.2 {}
T {OUTPUT LATCH} 640 -660 0 0 0.3 0.3 {}
T {equal loads on a and b; standard pfets in the logic,
since lvt ones leak 1 uA at ff, 70 C with tm low} 620 -380 0 0 0.2 0.2 {}
T {tm low forces qn high, so q is low} 1160 -620 0 0 0.2 0.2 {}
T {INN SOURCE RESISTANCE} 40 -60 0 0 0.3 0.3 {}
T {the T-network's three 0.9 MOhm units in its four segments, 1.8 MOhm in parallel with 0.9 MOhm,
so inn recovers from each kick as slowly as the 0.6 MOhm tap} 40 100 0 0 0.2 0.2 {}
T {W 0.69, L 477.3: 220.06 kOhm a segment, the divider's own width and length, so both
source resistances track over the resistor corners and temperature} 40 150 0 0 0.2 0.2 {}
T {equalizers: the latch state left a few uV
between a and b through reset} 240 -280 0 0 0.2 0.2 {}
T {INPUT SWAP} -300 160 0 0 0.3 0.3 {}
T {behind the input networks, so the tap and TREF keep their own source and MIM
in both positions and only the gates change places; 10/0.15 so that the gates'
kick passes well inside the decision, since the switches do not swap with the pair} -300 190 0 0 0.2 0.2 {}
T {gates held at VDD while tm is low, so the idle pair is off and no gate floats} -300 460 0 0 0.2 0.2 {}
T {sa = tm and not swap, sb = tm and swap: every switch is open while tm is low} 260 120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=swap}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=q}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=tm}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -590 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l3 lab=rst}
C {devices/lab_pin.sym} -280 -560 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -180 -560 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -160 -590 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -200 -560 0 0 {name=l6 lab=tm}
C {devices/lab_pin.sym} -160 -530 0 0 {name=l7 lab=rst}
C {devices/lab_pin.sym} -160 -560 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -240 -440 0 0 {name=MG3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -470 0 0 {name=l9 lab=rst}
C {devices/lab_pin.sym} -260 -440 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} -220 -410 0 0 {name=l11 lab=gate}
C {devices/lab_pin.sym} -220 -440 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 -340 0 0 {name=MG4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} -260 -340 0 0 {name=l14 lab=tm}
C {devices/lab_pin.sym} -220 -310 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -220 -340 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MT L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 80 -440 0 0 {name=M1 L=4 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 60 -440 0 0 {name=l22 lab=g1}
C {devices/lab_pin.sym} 100 -410 0 0 {name=l23 lab=p1}
C {devices/lab_pin.sym} 100 -440 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -440 0 0 {name=M2 L=4 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -470 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l26 lab=g2}
C {devices/lab_pin.sym} 340 -410 0 0 {name=l27 lab=p2}
C {devices/lab_pin.sym} 340 -440 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -320 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 -350 0 0 {name=l29 lab=p1}
C {devices/lab_pin.sym} 60 -320 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 100 -290 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -320 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l33 lab=p2}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 340 -290 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 -440 0 0 {name=MR1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -470 0 0 {name=l45 lab=p1}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l46 lab=rst}
C {devices/lab_pin.sym} -40 -410 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -40 -440 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -440 0 0 {name=MR2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -470 0 0 {name=l49 lab=p2}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l50 lab=rst}
C {devices/lab_pin.sym} 480 -410 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 -200 0 0 {name=MR3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l53 lab=a}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l54 lab=rst}
C {devices/lab_pin.sym} -40 -170 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MR4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 20 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -10 0 0 {name=l61 lab=inp}
C {devices/lab_pin.sym} -280 50 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 20 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -160 -10 0 0 {name=l63 lab=innf}
C {devices/lab_pin.sym} -160 50 0 0 {name=l64 lab=VSS}
T {C3: 40 fF on the TREF side for the tap's wiring from the divider, so both inputs carry the same load} -300 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -320 0 0 {name=MIA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -350 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l66 lab=a}
C {devices/lab_pin.sym} 660 -290 0 0 {name=l67 lab=an}
C {devices/lab_pin.sym} 660 -320 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=MIA2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l69 lab=an}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l70 lab=a}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -320 0 0 {name=MIB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 740 -320 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 780 -290 0 0 {name=l75 lab=bn}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -200 0 0 {name=MIB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -230 0 0 {name=l77 lab=bn}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l78 lab=b}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MQ1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -590 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l82 lab=bn}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l83 lab=qp}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -560 0 0 {name=MQ2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 -590 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l86 lab=qn}
C {devices/lab_pin.sym} 1040 -530 0 0 {name=l87 lab=qp}
C {devices/lab_pin.sym} 1040 -560 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -440 0 0 {name=MQ3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l89 lab=qp}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l90 lab=bn}
C {devices/lab_pin.sym} 980 -410 0 0 {name=l91 lab=sq}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -340 0 0 {name=MQ4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l93 lab=sq}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l94 lab=qn}
C {devices/lab_pin.sym} 980 -310 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -560 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -590 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1140 -560 0 0 {name=l98 lab=an}
C {devices/lab_pin.sym} 1180 -530 0 0 {name=l99 lab=qn}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -560 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l102 lab=qp}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l103 lab=qn}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l106 lab=tm}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l107 lab=qn}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -440 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l109 lab=qn}
C {devices/lab_pin.sym} 1200 -440 0 0 {name=l110 lab=an}
C {devices/lab_pin.sym} 1240 -410 0 0 {name=l111 lab=sn1}
C {devices/lab_pin.sym} 1240 -440 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -340 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l113 lab=sn1}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=l114 lab=qp}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l115 lab=sn2}
C {devices/lab_pin.sym} 1240 -340 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -240 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l117 lab=sn2}
C {devices/lab_pin.sym} 1200 -240 0 0 {name=l118 lab=tm}
C {devices/lab_pin.sym} 1240 -210 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -560 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 -590 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1520 -560 0 0 {name=l122 lab=qn}
C {devices/lab_pin.sym} 1560 -530 0 0 {name=l123 lab=q}
C {devices/lab_pin.sym} 1560 -560 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -440 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 -470 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=l126 lab=qn}
C {devices/lab_pin.sym} 1560 -410 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 20 0 0 {name=RM1A W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -10 0 0 {name=lm1 lab=inn}
C {devices/lab_pin.sym} 60 50 0 0 {name=lm2 lab=upper_1}
C {devices/lab_pin.sym} 40 20 0 0 {name=lm3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 110 20 0 0 {name=RM1B W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 110 -10 0 0 {name=lm4 lab=upper_1}
C {devices/lab_pin.sym} 110 50 0 0 {name=lm5 lab=upper_2}
C {devices/lab_pin.sym} 90 20 0 0 {name=lm6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 20 0 0 {name=RM1C W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -10 0 0 {name=lm7 lab=upper_2}
C {devices/lab_pin.sym} 160 50 0 0 {name=lm8 lab=upper_3}
C {devices/lab_pin.sym} 140 20 0 0 {name=lm9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 210 20 0 0 {name=RM1D W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 210 -10 0 0 {name=lm10 lab=upper_3}
C {devices/lab_pin.sym} 210 50 0 0 {name=lm11 lab=mid}
C {devices/lab_pin.sym} 190 20 0 0 {name=lm12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 20 0 0 {name=RM2A W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -10 0 0 {name=lm13 lab=mid}
C {devices/lab_pin.sym} 260 50 0 0 {name=lm14 lab=middle_1}
C {devices/lab_pin.sym} 240 20 0 0 {name=lm15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 310 20 0 0 {name=RM2B W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 310 -10 0 0 {name=lm16 lab=middle_1}
C {devices/lab_pin.sym} 310 50 0 0 {name=lm17 lab=middle_2}
C {devices/lab_pin.sym} 290 20 0 0 {name=lm18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 20 0 0 {name=RM2C W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -10 0 0 {name=lm19 lab=middle_2}
C {devices/lab_pin.sym} 360 50 0 0 {name=lm20 lab=middle_3}
C {devices/lab_pin.sym} 340 20 0 0 {name=lm21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 410 20 0 0 {name=RM2D W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 410 -10 0 0 {name=lm22 lab=middle_3}
C {devices/lab_pin.sym} 410 50 0 0 {name=lm23 lab=innf}
C {devices/lab_pin.sym} 390 20 0 0 {name=lm24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 20 0 0 {name=RM3A W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -10 0 0 {name=lm25 lab=inn}
C {devices/lab_pin.sym} 460 50 0 0 {name=lm26 lab=lower_1}
C {devices/lab_pin.sym} 440 20 0 0 {name=lm27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 510 20 0 0 {name=RM3B W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 510 -10 0 0 {name=lm28 lab=lower_1}
C {devices/lab_pin.sym} 510 50 0 0 {name=lm29 lab=lower_2}
C {devices/lab_pin.sym} 490 20 0 0 {name=lm30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 20 0 0 {name=RM3C W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -10 0 0 {name=lm31 lab=lower_2}
C {devices/lab_pin.sym} 560 50 0 0 {name=lm32 lab=lower_3}
C {devices/lab_pin.sym} 540 20 0 0 {name=lm33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 610 20 0 0 {name=RM3D W=0.69 L=477.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 610 -10 0 0 {name=lm34 lab=lower_3}
C {devices/lab_pin.sym} 610 50 0 0 {name=lm35 lab=innf}
C {devices/lab_pin.sym} 590 20 0 0 {name=lm36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MEQ1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -290 0 0 {name=MEQ1d lab=a}
C {devices/lab_pin.sym} 180 -260 0 0 {name=MEQ1g lab=rst}
C {devices/lab_pin.sym} 220 -230 0 0 {name=MEQ1s lab=b}
C {devices/lab_pin.sym} 220 -260 0 0 {name=MEQ1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=MEQ2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -410 0 0 {name=MEQ2d lab=p1}
C {devices/lab_pin.sym} 180 -380 0 0 {name=MEQ2g lab=rst}
C {devices/lab_pin.sym} 220 -350 0 0 {name=MEQ2s lab=p2}
C {devices/lab_pin.sym} 220 -380 0 0 {name=MEQ2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -280 260 0 0 {name=MSA1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -260 230 0 0 {name=ls1 lab=inp}
C {devices/lab_pin.sym} -300 260 0 0 {name=ls2 lab=sa}
C {devices/lab_pin.sym} -260 290 0 0 {name=ls3 lab=g1}
C {devices/lab_pin.sym} -260 260 0 0 {name=ls4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 260 0 0 {name=MSA2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 230 0 0 {name=ls5 lab=innf}
C {devices/lab_pin.sym} -180 260 0 0 {name=ls6 lab=sa}
C {devices/lab_pin.sym} -140 290 0 0 {name=ls7 lab=g2}
C {devices/lab_pin.sym} -140 260 0 0 {name=ls8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 260 0 0 {name=MSB1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 230 0 0 {name=ls9 lab=inp}
C {devices/lab_pin.sym} -60 260 0 0 {name=ls10 lab=sb}
C {devices/lab_pin.sym} -20 290 0 0 {name=ls11 lab=g2}
C {devices/lab_pin.sym} -20 260 0 0 {name=ls12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 260 0 0 {name=MSB2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 230 0 0 {name=ls13 lab=innf}
C {devices/lab_pin.sym} 60 260 0 0 {name=ls14 lab=sb}
C {devices/lab_pin.sym} 100 290 0 0 {name=ls15 lab=g1}
C {devices/lab_pin.sym} 100 260 0 0 {name=ls16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 190 0 0 {name=ls17 lab=VDD}
C {devices/lab_pin.sym} 240 220 0 0 {name=ls18 lab=tm}
C {devices/lab_pin.sym} 280 250 0 0 {name=ls19 lab=tmn}
C {devices/lab_pin.sym} 280 220 0 0 {name=ls20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 290 0 0 {name=ls21 lab=tmn}
C {devices/lab_pin.sym} 240 320 0 0 {name=ls22 lab=tm}
C {devices/lab_pin.sym} 280 350 0 0 {name=ls23 lab=VSS}
C {devices/lab_pin.sym} 280 320 0 0 {name=ls24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 220 0 0 {name=MI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 190 0 0 {name=ls25 lab=VDD}
C {devices/lab_pin.sym} 360 220 0 0 {name=ls26 lab=swap}
C {devices/lab_pin.sym} 400 250 0 0 {name=ls27 lab=swapn}
C {devices/lab_pin.sym} 400 220 0 0 {name=ls28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 320 0 0 {name=MI4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 290 0 0 {name=ls29 lab=swapn}
C {devices/lab_pin.sym} 360 320 0 0 {name=ls30 lab=swap}
C {devices/lab_pin.sym} 400 350 0 0 {name=ls31 lab=VSS}
C {devices/lab_pin.sym} 400 320 0 0 {name=ls32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MNA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 130 0 0 {name=ls33 lab=VDD}
C {devices/lab_pin.sym} 500 160 0 0 {name=ls34 lab=tmn}
C {devices/lab_pin.sym} 540 190 0 0 {name=ls35 lab=na}
C {devices/lab_pin.sym} 540 160 0 0 {name=ls36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MNA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 230 0 0 {name=ls37 lab=na}
C {devices/lab_pin.sym} 500 260 0 0 {name=ls38 lab=swap}
C {devices/lab_pin.sym} 540 290 0 0 {name=ls39 lab=sa}
C {devices/lab_pin.sym} 540 260 0 0 {name=ls40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MNA3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 330 0 0 {name=ls41 lab=sa}
C {devices/lab_pin.sym} 480 360 0 0 {name=ls42 lab=tmn}
C {devices/lab_pin.sym} 520 390 0 0 {name=ls43 lab=VSS}
C {devices/lab_pin.sym} 520 360 0 0 {name=ls44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MNA4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 330 0 0 {name=ls45 lab=sa}
C {devices/lab_pin.sym} 600 360 0 0 {name=ls46 lab=swap}
C {devices/lab_pin.sym} 640 390 0 0 {name=ls47 lab=VSS}
C {devices/lab_pin.sym} 640 360 0 0 {name=ls48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 160 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 130 0 0 {name=ls49 lab=VDD}
C {devices/lab_pin.sym} 740 160 0 0 {name=ls50 lab=tmn}
C {devices/lab_pin.sym} 780 190 0 0 {name=ls51 lab=nb}
C {devices/lab_pin.sym} 780 160 0 0 {name=ls52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 260 0 0 {name=MNB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 230 0 0 {name=ls53 lab=nb}
C {devices/lab_pin.sym} 740 260 0 0 {name=ls54 lab=swapn}
C {devices/lab_pin.sym} 780 290 0 0 {name=ls55 lab=sb}
C {devices/lab_pin.sym} 780 260 0 0 {name=ls56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MNB3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 330 0 0 {name=ls57 lab=sb}
C {devices/lab_pin.sym} 720 360 0 0 {name=ls58 lab=tmn}
C {devices/lab_pin.sym} 760 390 0 0 {name=ls59 lab=VSS}
C {devices/lab_pin.sym} 760 360 0 0 {name=ls60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 360 0 0 {name=MNB4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 330 0 0 {name=ls61 lab=sb}
C {devices/lab_pin.sym} 840 360 0 0 {name=ls62 lab=swapn}
C {devices/lab_pin.sym} 880 390 0 0 {name=ls63 lab=VSS}
C {devices/lab_pin.sym} 880 360 0 0 {name=ls64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -280 400 0 0 {name=MPG1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -260 370 0 0 {name=ls101 lab=VDD}
C {devices/lab_pin.sym} -300 400 0 0 {name=ls102 lab=tm}
C {devices/lab_pin.sym} -260 430 0 0 {name=ls103 lab=g1}
C {devices/lab_pin.sym} -260 400 0 0 {name=ls104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -160 400 0 0 {name=MPG2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 370 0 0 {name=ls105 lab=VDD}
C {devices/lab_pin.sym} -180 400 0 0 {name=ls106 lab=tm}
C {devices/lab_pin.sym} -140 430 0 0 {name=ls107 lab=g2}
C {devices/lab_pin.sym} -140 400 0 0 {name=ls108 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 20 0 0 {name=C3 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -10 0 0 {name=l64a lab=innf}
C {devices/lab_pin.sym} -40 50 0 0 {name=l64b lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRIM-MODE SWITCHES} -60 -260 0 0 0.3 0.3 {}
T {S1 opens and S2 makes MA a diode when tm is high} -60 -230 0 0 0.2 0.2 {}
T {INPUT AND COPY PAIR} 160 420 0 0 0.3 0.3 {}
T {SPLIT-LENGTH CASCODE AND REGULATION} 560 -460 0 0 0.3 0.3 {}
T {TRACKING TAIL AND LOAD} 1160 -460 0 0 0.3 0.3 {}
T {on in operation, tmb high} 40 -160 0 0 0.2 0.2 {}
T {off in operation, ce leakage in fA} 40 140 0 0 0.2 0.2 {}
T {MA: W/L 2, 8 fingers of 3/12, 288 um2; saturation voltage 0.14 V at 5 uA lifts the gate range above the control amplifier's output floor} 160 360 0 0 0.2 0.2 {}
T {MB: same as MA} 560 360 0 0 0.2 0.2 {}
T {M3b: triode, W/L 10} 640 120 0 0 0.2 0.2 {}
T {M3a: saturated, W/L 40, m = 4} 640 -80 0 0 0.2 0.2 {}
T {M7: mirror load of the pair, drives cg} 1540 -280 0 0 0.2 0.2 {}
T {M5: MA / 20, tracking part of the tail} 1160 360 0 0 0.2 0.2 {}
T {MF: 0.5 uA fixed tail, keeps the loop alive at zero} 1460 360 0 0 0.2 0.2 {}
T {bias diode, 1 uA} 1760 360 0 0 0.2 0.2 {}
T {diode load on M4R} 1240 -260 0 0 0.2 0.2 {}
T {M4 and M4R: native pair, compares the copy drain with ce} 940 140 0 0 0.2 0.2 {}
T {source sits above the gate, so ce may fall to 0.3 V} 1140 140 0 0 0.2 0.2 {}
T {CCG: 1 pF, dominant pole of the cascode loop} 840 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=ce}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=tm}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=tmb}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=tmb}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=ga}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=ce}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=tm}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=ga}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MA L=12 W=24 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 0 {name=l9 lab=ce}
C {devices/lab_pin.sym} 180 300 0 0 {name=l10 lab=ga}
C {devices/lab_pin.sym} 220 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MB L=12 W=24 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 580 300 0 0 {name=l14 lab=ga}
C {devices/lab_pin.sym} 620 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M3B L=2 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 lab=cg}
C {devices/lab_pin.sym} 620 130 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=M3A L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=cg}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l23 lab=mid}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 100 0 0 {name=M4 L=0.9 W=10 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 0 {name=l25 lab=cg}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 920 130 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 100 0 0 {name=M4R L=0.9 W=10 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l49 lab=track}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l50 lab=ce}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M6 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l30 lab=track}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l31 lab=track}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l34 lab=track}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l35 lab=cg}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M5 L=12 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=ga}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MF L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CCG model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l53 lab=cg}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l54 lab=VSS}

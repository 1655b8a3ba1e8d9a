v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} -20 -460 0 0 0.3 0.3 {}
T {START-UP} 480 -480 0 0 0.3 0.3 {}
T {OUTPUTS} 880 -460 0 0 0.3 0.3 {}
T {lvt, L 4 for output resistance} -60 -390 0 0 0.2 0.2 {}
T {same as MP1} 200 -390 0 0 0.2 0.2 {}
T {K = 8, weak inversion so the
current follows kT/q over R} -60 -130 0 0 0.2 0.2 {}
T {W/L 5, inversion level about 0.3,
20 um fingers, one for MN1} 220 -130 0 0 0.2 0.2 {}
T {five units of 15.0 kOhm, 75 kOhm in all. The beta multiplier
needs no ratio, so the narrowest kit width keeps it short} 40 60 0 0 0.2 0.2 {}
T {three standard pfets, L 20: weak pull-up,
nearly off once nb rises} 560 -420 0 0 0.2 0.2 {}
T {strong enough to overcome MS1} 480 -130 0 0 0.2 0.2 {}
T {injects into nb while x is high} 680 -130 0 0 0.2 0.2 {}
T {copies of MP1, 1 uA each} 880 -390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -470 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -440 0 0 {name=p3 lab=ib_ota}
C {devices/opin.sym} -300 -410 0 0 {name=p4 lab=ib_mir}
C {devices/opin.sym} -300 -380 0 0 {name=p5 lab=ib_we}
C {devices/opin.sym} -300 -350 0 0 {name=p6 lab=ib_vcm}
C {devices/opin.sym} -300 -320 0 0 {name=p7 lab=ib_tia}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=pb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN2 L=4 W=160 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=rs}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=MN1 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 40 0 0 {name=R1 W=0.35 L=14.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 20 70 0 0 {name=l18 lab=r1}
C {devices/lab_pin.sym} 0 40 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 140 0 0 {name=R2 W=0.35 L=14.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 110 0 0 {name=l20 lab=r1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=r2}
C {devices/lab_pin.sym} 0 140 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 240 0 0 {name=R3 W=0.35 L=14.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23 lab=r2}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=r3}
C {devices/lab_pin.sym} 0 240 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 340 0 0 {name=R4 W=0.35 L=14.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 310 0 0 {name=l26 lab=r3}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=r4}
C {devices/lab_pin.sym} 0 340 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 440 0 0 {name=R5 W=0.35 L=14.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l29 lab=r4}
C {devices/lab_pin.sym} 20 470 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 0 440 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MS1a L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -410 0 0 {name=ls0a lab=VDD}
C {devices/lab_pin.sym} 480 -380 0 0 {name=ls0b lab=nb}
C {devices/lab_pin.sym} 520 -350 0 0 {name=ls0c lab=s1}
C {devices/lab_pin.sym} 520 -380 0 0 {name=ls0d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MS1b L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 0 {name=ls1a lab=s1}
C {devices/lab_pin.sym} 480 -300 0 0 {name=ls1b lab=nb}
C {devices/lab_pin.sym} 520 -270 0 0 {name=ls1c lab=s2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=ls1d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=MS1c L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -250 0 0 {name=ls2a lab=s2}
C {devices/lab_pin.sym} 480 -220 0 0 {name=ls2b lab=nb}
C {devices/lab_pin.sym} 520 -190 0 0 {name=ls2c lab=x}
C {devices/lab_pin.sym} 520 -220 0 0 {name=ls2d lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l40 lab=pb}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=MO1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l46 lab=ib_ota}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -300 0 0 {name=MO2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -330 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} 1140 -270 0 0 {name=l50 lab=ib_mir}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -300 0 0 {name=MO3 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l54 lab=ib_we}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MO4 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l58 lab=ib_vcm}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -300 0 0 {name=MO5 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 -330 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} 1560 -270 0 0 {name=l62 lab=ib_tia}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l63 lab=VDD}

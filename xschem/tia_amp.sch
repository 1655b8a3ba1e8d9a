v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -400 -260 0 0 0.3 0.3 {}
T {INPUT PAIR} -120 -260 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 320 -260 0 0 0.3 0.3 {}
T {1 unit, 1 uA} -360 120 0 0 0.2 0.2 {}
T {2 units, tail 2 uA} -40 250 0 0 0.2 0.2 {}
T {lvt: common-mode room at ss, 0 C, 1.62 V; 2304 um2 a side for 0.17 mV sigma of offset} -170 70 0 0 0.2 0.2 {}
T {W/L 2 at 1 uA; 215 kOhm in each source cuts gm about 3.5 times, and the loads' share of offset with it;
bulk at the source, so VSG matches M6. RS3, RS4, RD3 and RD4 are each 8 segments of 53.935 um at 0.69 um, interleaved, and the 7 heads
between segments add 2.7 kOhm in the layout only;
0.35 um would raise their share of the zero-current output from 0.05 to 0.15 mV sigma} -170 -170 0 0 0.2 0.2 {}
T {8 x M3 at 8 x current, so VSG matches M3 and the systematic offset cancels} 250 -150 0 0 0.2 0.2 {}
T {8 units, 8 uA} 380 150 0 0 0.2 0.2 {}
T {21 pF Miller cap keeps crossover near 200 kHz; 26 kOhm puts its zero where the lead
offsets the summing-node pole of the 9 pF input gate. RZ is two 11.045 um segments at 0.35 um, since it needs no match} 440 -40 0 0 0.2 0.2 {}
T {drain resistors equal to the source ones: the pair's drains and the loads' VSD stay equal,
since the pair's low output resistance turns any difference into offset} -320 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -170 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -540 -140 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -560 -110 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -560 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -380 100 0 0 {name=MB L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -360 70 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -400 100 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -360 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -360 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 230 0 0 {name=MT L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 200 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -80 230 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} -40 260 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -40 230 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 50 0 0 {name=M1 L=8 W=288 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 20 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} -160 50 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} -120 80 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} -120 50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 50 0 1 {name=M2 L=8 W=288 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 20 0 0 {name=l13 lab=d2}
C {devices/lab_pin.sym} 100 50 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 60 80 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 60 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -120 0 0 {name=M3 L=8 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l17 lab=s3}
C {devices/lab_pin.sym} -160 -120 0 0 {name=l18 lab=d1}
C {devices/lab_pin.sym} -120 -90 0 0 {name=l19 lab=d3}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l20 lab=s3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -120 0 1 {name=M4 L=8 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l21 lab=s4}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 60 -90 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l24 lab=s4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -120 0 0 {name=M6 L=8 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 130 0 0 {name=M7 L=4 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 100 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 320 130 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 360 160 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 360 130 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -60 0 0 {name=RZA L=11.045 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l34 lab=zmid}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 40 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 0 {name=l36 lab=z}
C {devices/lab_pin.sym} 520 70 0 0 {name=l37 lab=a}
C {sky130_fd_pr/res_high_po_0p69.sym} -120 -220 0 0 {name=RS3 L=431.48 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l39 lab=s3}
C {devices/lab_pin.sym} -140 -220 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 -220 0 0 {name=RS4 L=431.48 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -250 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 60 -190 0 0 {name=l42 lab=s4}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -260 -30 0 0 {name=RD3 L=431.48 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -260 -60 0 0 {name=l44 lab=d3}
C {devices/lab_pin.sym} -260 0 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -30 0 0 {name=RD4 L=431.48 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l47 lab=a}
C {devices/lab_pin.sym} 200 0 0 0 {name=l48 lab=d2}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -60 0 0 {name=RZB L=11.045 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l3001 lab=zmid}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3002 lab=z}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l3003 lab=VSS}

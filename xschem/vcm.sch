v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -440 -300 0 0 0.3 0.3 {}
T {ERROR AMPLIFIER} -120 -300 0 0 0.3 0.3 {}
T {OUTPUT AND STRING} 360 -300 0 0 0.3 0.3 {}
T {1 uA units} -440 -270 0 0 0.2 0.2 {}
T {tail 2 uA; pair of 2560 um2 a side, since lvt pfets mismatch most and e is twice its offset (0.6 mV sigma)} -100 -270 0 0 0.2 0.2 {}
T {diode on the feedback side, so the output at g is non-inverting from fb;
W/L 1 at 400 um2 for 0.4 mV of e, larger loads would put their pole near crossover} -160 180 0 0 0.2 0.2 {}
T {pull-up 3 uA, 2 uA above the string current, because the sink alone cannot raise vcm} 340 -270 0 0 0.2 0.2 {}
T {sink takes the rest, 2 uA plus the shunt current, 2 x MLF at 2 x current so g matches fbd at zero shunt} 340 190 0 0 0.2 0.2 {}
T {two matched 391 kOhm units, vcm = 2 x tref; W 0.69 at 585 um2 each, 0.15 % sigma a unit,
because the 1.41 width doubles the string's area and puts the cell over its budget} 600 -170 0 0 0.2 0.2 {}
T {7.2 pF Miller cap for the larger pair's gm; 64 kOhm puts its zero where the lead
offsets the 9 pF gate of the TIA's pair on vcm; W 0.69 as the string, L for the same 63.8 kOhm} 440 -60 0 0 0.2 0.2 {}
T {4.6 pF across the upper unit matches the gate of MF, so the string has no pole near crossover} 640 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -220 0 0 {name=p1 lab=tref}
C {devices/iopin.sym} -600 -190 0 0 {name=p2 lab=vcm}
C {devices/ipin.sym} -600 -160 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -600 -130 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 120 0 0 {name=MB L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -400 90 0 0 {name=lMBd lab=ib}
C {devices/lab_pin.sym} -440 120 0 0 {name=lMBg lab=ib}
C {devices/lab_pin.sym} -400 150 0 0 {name=lMBs lab=VSS}
C {devices/lab_pin.sym} -400 120 0 0 {name=lMBb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MN L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 90 0 0 {name=lMNd lab=pb}
C {devices/lab_pin.sym} -320 120 0 0 {name=lMNg lab=ib}
C {devices/lab_pin.sym} -280 150 0 0 {name=lMNs lab=VSS}
C {devices/lab_pin.sym} -280 120 0 0 {name=lMNb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -180 0 0 {name=MPB L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -210 0 0 {name=lMPBd lab=VDD}
C {devices/lab_pin.sym} -320 -180 0 0 {name=lMPBg lab=pb}
C {devices/lab_pin.sym} -280 -150 0 0 {name=lMPBs lab=pb}
C {devices/lab_pin.sym} -280 -180 0 0 {name=lMPBb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -220 0 0 {name=MT L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -250 0 0 {name=lMTd lab=VDD}
C {devices/lab_pin.sym} -60 -220 0 0 {name=lMTg lab=pb}
C {devices/lab_pin.sym} -20 -190 0 0 {name=lMTs lab=tail}
C {devices/lab_pin.sym} -20 -220 0 0 {name=lMTb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -80 0 0 {name=MA L=10 W=256 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -110 0 0 {name=lMAd lab=tail}
C {devices/lab_pin.sym} -160 -80 0 0 {name=lMAg lab=tref}
C {devices/lab_pin.sym} -120 -50 0 0 {name=lMAs lab=g}
C {devices/lab_pin.sym} -120 -80 0 0 {name=lMAb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -80 0 1 {name=MF L=10 W=256 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 -110 0 0 {name=lMFd lab=tail}
C {devices/lab_pin.sym} 100 -80 0 0 {name=lMFg lab=fb}
C {devices/lab_pin.sym} 60 -50 0 0 {name=lMFs lab=fbd}
C {devices/lab_pin.sym} 60 -80 0 0 {name=lMFb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -140 100 0 0 {name=MLA L=20 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 70 0 0 {name=lMLAd lab=g}
C {devices/lab_pin.sym} -160 100 0 0 {name=lMLAg lab=fbd}
C {devices/lab_pin.sym} -120 130 0 0 {name=lMLAs lab=VSS}
C {devices/lab_pin.sym} -120 100 0 0 {name=lMLAb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 1 {name=MLF L=20 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 70 0 0 {name=lMLFd lab=fbd}
C {devices/lab_pin.sym} 100 100 0 0 {name=lMLFg lab=fbd}
C {devices/lab_pin.sym} 60 130 0 0 {name=lMLFs lab=VSS}
C {devices/lab_pin.sym} 60 100 0 0 {name=lMLFb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -180 0 0 {name=MPU L=4 W=12 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -210 0 0 {name=lMPUd lab=VDD}
C {devices/lab_pin.sym} 340 -180 0 0 {name=lMPUg lab=pb}
C {devices/lab_pin.sym} 380 -150 0 0 {name=lMPUs lab=vcm}
C {devices/lab_pin.sym} 380 -180 0 0 {name=lMPUb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=MSK L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 90 0 0 {name=lMSKd lab=vcm}
C {devices/lab_pin.sym} 340 120 0 0 {name=lMSKg lab=g}
C {devices/lab_pin.sym} 380 150 0 0 {name=lMSKs lab=VSS}
C {devices/lab_pin.sym} 380 120 0 0 {name=lMSKb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 -100 0 0 {name=RT W=0.69 L=848.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l1 lab=vcm}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l2 lab=fb}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 20 0 0 {name=RB W=0.69 L=848.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l4 lab=fb}
C {devices/lab_pin.sym} 620 50 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 20 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -20 0 0 {name=RZ W=0.69 L=137.62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 480 10 0 0 {name=l8 lab=z}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 80 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 480 50 0 0 {name=l10 lab=z}
C {devices/lab_pin.sym} 480 110 0 0 {name=l11 lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -100 0 0 {name=CF model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l13 lab=fb}

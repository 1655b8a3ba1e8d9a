v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -60 -700 0 0 0.3 0.3 {}
T {INPUT PAIR} 560 -700 0 0 0.3 0.3 {}
T {FOLDED CASCODE AND LOAD} 1160 -700 0 0 0.3 0.3 {}
T {GAIN SETTING LOAD} 1760 -700 0 0 0.3 0.3 {}
T {RL holds A0 near 47 dB (200 to 250), so the output pole with the mirror gate load (MA and MB of 288 um2 each) stays above the control-loop crossover. Its far end sits on an MA replica, which centres the balance point on the gate range.} 1760 -660 0 0 0.2 0.2 {}
T {The sinks and the load mirror are stacked pairs of L = 20 um devices (the longest the models bin), because their 1/f current noise dominated the input pair's. The 4 uA tail and the 0.5 uA cascode branch put most of the sink current into the pair's gm, which divides the sinks' share of the input noise.} -60 -660 0 0 0.2 0.2 {}
T {bias diode, 1 uA, 16/40 stack} 40 240 0 0 0.2 0.2 {}
T {0.4 uA reference} 240 240 0 0 0.2 0.2 {}
T {reference diode, 0.4 uA} 240 -260 0 0 0.2 0.2 {}
T {0.2 uA} 440 -260 0 0 0.2 0.2 {}
T {cascode bias, 0.74 V at tt: fold nodes 0.07 to 0.09 V above the sinks' saturation at every corner, MC2 saturated down to 0.38 V out} 440 340 0 0 0.2 0.2 {}
T {tail, 4 uA} 740 -260 0 0 0.2 0.2 {}
T {600 um2 for 1/f} 640 -60 0 0 0.2 0.2 {}
T {600 um2 for 1/f} 840 -60 0 0 0.2 0.2 {}
T {2.5 uA, 40/40 stack for 1/f and low saturation voltage} 640 240 0 0 0.2 0.2 {}
T {2.5 uA, 40/40 stack for 1/f and low saturation voltage} 840 240 0 0 0.2 0.2 {}
T {lvt cascodes, 0.5 uA, low VGS for output swing} 1240 40 0 0 0.2 0.2 {}
T {0.5 uA, 8/32 stack for 1/f} 1240 -460 0 0 0.2 0.2 {}
T {mirror output, matches MP1} 1440 -460 0 0 0.2 0.2 {}
T {40 nA} 1840 -260 0 0 0.2 0.2 {}
T {MA / 4 at 40 nA, centres the balance point} 1840 340 0 0 0.2 0.2 {}
T {RL: 6.5 MOhm} 2040 0 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0A L=20 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=lMN0Ad lab=ib}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMN0Ag lab=ib}
C {devices/lab_pin.sym} 20 230 0 0 {name=lMN0As lab=ref0}
C {devices/lab_pin.sym} 20 200 0 0 {name=lMN0Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN0B L=20 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=lMN0Bd lab=ref0}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMN0Bg lab=ib}
C {devices/lab_pin.sym} 20 430 0 0 {name=lMN0Bs lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=lMN0Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN3A L=20 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=lMN3Ad lab=pbias}
C {devices/lab_pin.sym} 180 200 0 0 {name=lMN3Ag lab=ib}
C {devices/lab_pin.sym} 220 230 0 0 {name=lMN3As lab=ref3}
C {devices/lab_pin.sym} 220 200 0 0 {name=lMN3Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN3B L=20 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 0 {name=lMN3Bd lab=ref3}
C {devices/lab_pin.sym} 180 400 0 0 {name=lMN3Bg lab=ib}
C {devices/lab_pin.sym} 220 430 0 0 {name=lMN3Bs lab=VSS}
C {devices/lab_pin.sym} 220 400 0 0 {name=lMN3Bb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP0 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -270 0 0 {name=lMP0d lab=pbias}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMP0g lab=pbias}
C {devices/lab_pin.sym} 220 -330 0 0 {name=lMP0s lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=lMP0b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPC L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -270 0 0 {name=lMPCd lab=ncas}
C {devices/lab_pin.sym} 380 -300 0 0 {name=lMPCg lab=pbias}
C {devices/lab_pin.sym} 420 -330 0 0 {name=lMPCs lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 0 {name=lMPCb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNC L=20 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=lMNCd lab=ncas}
C {devices/lab_pin.sym} 380 300 0 0 {name=lMNCg lab=ncas}
C {devices/lab_pin.sym} 420 330 0 0 {name=lMNCs lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=lMNCb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MPT L=2 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -270 0 0 {name=lMPTd lab=tail}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lMPTg lab=pbias}
C {devices/lab_pin.sym} 720 -330 0 0 {name=lMPTs lab=VDD}
C {devices/lab_pin.sym} 720 -300 0 0 {name=lMPTb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M1 L=2.5 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -70 0 0 {name=lM1d lab=fold1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lM1g lab=inp}
C {devices/lab_pin.sym} 620 -130 0 0 {name=lM1s lab=tail}
C {devices/lab_pin.sym} 620 -100 0 0 {name=lM1b lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M2 L=2.5 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -70 0 0 {name=lM2d lab=fold2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lM2g lab=inn}
C {devices/lab_pin.sym} 820 -130 0 0 {name=lM2s lab=tail}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lM2b lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1A L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=lMN1Ad lab=fold1}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMN1Ag lab=ib}
C {devices/lab_pin.sym} 620 230 0 0 {name=lMN1As lab=sink1}
C {devices/lab_pin.sym} 620 200 0 0 {name=lMN1Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN1B L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=lMN1Bd lab=sink1}
C {devices/lab_pin.sym} 580 400 0 0 {name=lMN1Bg lab=ib}
C {devices/lab_pin.sym} 620 430 0 0 {name=lMN1Bs lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=lMN1Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN2A L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=lMN2Ad lab=fold2}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMN2Ag lab=ib}
C {devices/lab_pin.sym} 820 230 0 0 {name=lMN2As lab=sink2}
C {devices/lab_pin.sym} 820 200 0 0 {name=lMN2Ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN2B L=20 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=lMN2Bd lab=sink2}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMN2Bg lab=ib}
C {devices/lab_pin.sym} 820 430 0 0 {name=lMN2Bs lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=lMN2Bb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lMC1d lab=load}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMC1g lab=ncas}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lMC1s lab=fold1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lMC1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=lMC2d lab=out}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lMC2g lab=ncas}
C {devices/lab_pin.sym} 1420 30 0 0 {name=lMC2s lab=fold2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=lMC2b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MP1A L=16 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=lMP1Ad lab=top1}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=lMP1Ag lab=load}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=lMP1As lab=VDD}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=lMP1Ab lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MP1B L=16 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=lMP1Bd lab=load}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lMP1Bg lab=load}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=lMP1Bs lab=top1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=lMP1Bb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=MP2A L=16 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=lMP2Ad lab=top2}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=lMP2Ag lab=load}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=lMP2As lab=VDD}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=lMP2Ab lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MP2B L=16 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=lMP2Bd lab=out}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=lMP2Bg lab=load}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=lMP2Bs lab=top2}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=lMP2Bb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MPB L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=lMPBd lab=balance}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=lMPBg lab=pbias}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=lMPBs lab=VDD}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=lMPBb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNB L=12 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 0 {name=lMNBd lab=balance}
C {devices/lab_pin.sym} 1780 300 0 0 {name=lMNBg lab=balance}
C {devices/lab_pin.sym} 1820 330 0 0 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=lMNBb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RL W=0.35 L=6700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lRLp lab=out}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lRLm lab=balance}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lRLb lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND STANDING SINK} -60 -500 0 0 0.3 0.3 {}
T {ERROR AMPLIFIER} 560 -500 0 0 0.3 0.3 {}
T {PASS DEVICE AND COMPENSATION} 1160 -500 0 0 0.3 0.3 {}
T {bias diode, 1 uA} 40 340 0 0 0.2 0.2 {}
T {standing sink, 5 uA} 240 340 0 0 0.2 0.2 {}
T {tail, 4 uA} 740 340 0 0 0.2 0.2 {}
T {1000 um2 for 1/f} 640 140 0 0 0.2 0.2 {}
T {1000 um2 for 1/f} 840 140 0 0 0.2 0.2 {}
T {pass device, 5 to 10 uA} 1440 -260 0 0 0.2 0.2 {}
T {RZ: 1.7 kOhm, down from 3.6 kOhm, so that CC still leads the phase at 1 to 2 MHz.
1.41 um wide, where the heads are a quarter of it} 1240 0 0 0 0.2 0.2 {}
T {CC: 51 pF into the cascode source, no right-half-plane zero. It gives Zout a real part from 20 kHz to 2 MHz, where 7.7 pF left 1 to 30 nF at WE ringing} 1240 200 0 0 0.2 0.2 {}
T {RS, CS: 1.0 kOhm and 29 pF damp the compensation loop, which rang at 5 MHz on a bare WE. CS from 20 pF holds 20 pF at WE to a Q below 3 at ff_hot.
RS is 1.41 um wide like RZ. CS is 90 x 160 so that it stands beside CC at the same height, with the area of 120 x 120} 1440 100 0 0 0.2 0.2 {}
T {CASCODE BIAS} -60 -900 0 0 0.3 0.3 {}
T {cascodes lift the first-stage gain} 640 -60 0 0 0.2 0.2 {}
T {0.125 uA} 40 -560 0 0 0.2 0.2 {}
T {cascode replica} 440 -560 0 0 0.2 0.2 {}
T {ncas near 1.1 V} 440 -360 0 0 0.2 0.2 {}
T {load mirror in weak inversion, saturated at 0.2 V, 1024 um2 for 1/f.
16 um fingers keep the interleaved row within the width of CC and CS} 640 -360 0 0 0.2 0.2 {}
T {low-voltage cascodes, under the pass device's VSG of 0.46 V at ff} 880 -200 0 0 0.2 0.2 {}
T {RL: 107 kOhm sets the load mirror's VSD to about 0.2 V.
Four units at the narrowest kit width, since it needs no ratio} 1040 -400 0 0 0.2 0.2 {}
T {0.125 uA reference} 240 -760 0 0 0.2 0.2 {}
T {0.125 uA into the stack} 440 -760 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=we}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=lMN0d lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMN0g lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=lMN0s lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=lMN0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNS L=4 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 0 {name=lMNSd lab=we}
C {devices/lab_pin.sym} 180 300 0 0 {name=lMNSg lab=ib}
C {devices/lab_pin.sym} 220 330 0 0 {name=lMNSs lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=lMNSb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNT L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 270 0 0 {name=lMNTd lab=tail}
C {devices/lab_pin.sym} 680 300 0 0 {name=lMNTg lab=ib}
C {devices/lab_pin.sym} 720 330 0 0 {name=lMNTs lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=lMNTb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M1 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 0 {name=lM1d lab=drain1}
C {devices/lab_pin.sym} 580 100 0 0 {name=lM1g lab=in}
C {devices/lab_pin.sym} 620 130 0 0 {name=lM1s lab=tail}
C {devices/lab_pin.sym} 620 100 0 0 {name=lM1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M2 L=10 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 0 {name=lM2d lab=drain2}
C {devices/lab_pin.sym} 780 100 0 0 {name=lM2g lab=we}
C {devices/lab_pin.sym} 820 130 0 0 {name=lM2s lab=tail}
C {devices/lab_pin.sym} 820 100 0 0 {name=lM2b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP1 L=8 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -270 0 0 {name=lMP1d lab=load1}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lMP1g lab=pgate}
C {devices/lab_pin.sym} 620 -330 0 0 {name=lMP1s lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=lMP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MP2 L=8 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -270 0 0 {name=lMP2d lab=load2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=lMP2g lab=pgate}
C {devices/lab_pin.sym} 820 -330 0 0 {name=lMP2s lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 0 {name=lMP2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MPASS L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=lMPASSd lab=we}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=lMPASSg lab=stage1}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=lMPASSs lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=lMPASSb lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RZ W=1.41 L=6.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=lRZp lab=drain1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=lRZm lab=zero}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lRZb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CC model=cap_mim_m3_1 W=160 L=160 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=lCCa lab=zero}
C {devices/lab_pin.sym} 1200 230 0 0 {name=lCCb lab=we}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RS W=1.41 L=3.26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=lRSp lab=we}
C {devices/lab_pin.sym} 1400 30 0 0 {name=lRSm lab=snub}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lRSb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CS model=cap_mim_m3_1 W=90 L=160 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=lCSa lab=snub}
C {devices/lab_pin.sym} 1400 230 0 0 {name=lCSb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 0 {name=lMC1d lab=stage1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lMC1g lab=ncas}
C {devices/lab_pin.sym} 620 -70 0 0 {name=lMC1s lab=drain1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=lMC1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=lMC2d lab=mirror}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lMC2g lab=ncas}
C {devices/lab_pin.sym} 820 -70 0 0 {name=lMC2s lab=drain2}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lMC2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNB L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 0 {name=lMNBd lab=pbias}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lMNBg lab=ib}
C {devices/lab_pin.sym} 20 -570 0 0 {name=lMNBs lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 0 {name=lMNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MPB0 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -770 0 0 {name=lMPB0d lab=pbias}
C {devices/lab_pin.sym} 180 -800 0 0 {name=lMPB0g lab=pbias}
C {devices/lab_pin.sym} 220 -830 0 0 {name=lMPB0s lab=VDD}
C {devices/lab_pin.sym} 220 -800 0 0 {name=lMPB0b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MPB1 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -770 0 0 {name=lMPB1d lab=ncas}
C {devices/lab_pin.sym} 380 -800 0 0 {name=lMPB1g lab=pbias}
C {devices/lab_pin.sym} 420 -830 0 0 {name=lMPB1s lab=VDD}
C {devices/lab_pin.sym} 420 -800 0 0 {name=lMPB1b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=MNL L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -630 0 0 {name=lMNLd lab=ncas}
C {devices/lab_pin.sym} 380 -600 0 0 {name=lMNLg lab=ncas}
C {devices/lab_pin.sym} 420 -570 0 0 {name=lMNLs lab=stack}
C {devices/lab_pin.sym} 420 -600 0 0 {name=lMNLb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNR L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 0 {name=lMNRd lab=stack}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMNRg lab=stack}
C {devices/lab_pin.sym} 420 -370 0 0 {name=lMNRs lab=VSS}
C {devices/lab_pin.sym} 420 -400 0 0 {name=lMNRb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MP1C L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -170 0 0 {name=lMP1Cd lab=stage1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lMP1Cg lab=mirror}
C {devices/lab_pin.sym} 620 -230 0 0 {name=lMP1Cs lab=load1}
C {devices/lab_pin.sym} 620 -200 0 0 {name=lMP1Cb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MP2C L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -170 0 0 {name=lMP2Cd lab=pgate}
C {devices/lab_pin.sym} 780 -200 0 0 {name=lMP2Cg lab=mirror}
C {devices/lab_pin.sym} 820 -230 0 0 {name=lMP2Cs lab=load2}
C {devices/lab_pin.sym} 820 -200 0 0 {name=lMP2Cb lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=RL1 W=0.35 L=26.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=lRL1p lab=pgate}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=lRL1m lab=rl1}
C {devices/lab_pin.sym} 980 -400 0 0 {name=lRL1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 -400 0 0 {name=RL2 W=0.35 L=26.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=lRL2p lab=rl1}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=lRL2m lab=rl2}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=lRL2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -400 0 0 {name=RL3 W=0.35 L=26.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=lRL3p lab=rl2}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=lRL3m lab=rl3}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=lRL3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1180 -400 0 0 {name=RL4 W=0.35 L=26.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -430 0 0 {name=lRL4p lab=rl3}
C {devices/lab_pin.sym} 1180 -370 0 0 {name=lRL4m lab=mirror}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=lRL4b lab=VSS}

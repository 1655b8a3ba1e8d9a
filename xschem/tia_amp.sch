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
bulk at the source, so VSG matches M6. RS3, RS4, RD3 and RD4 are 0.69 um, interleaved,
since 0.35 um would double their share of the input offset, from 0.04 to 0.08 mV sigma} -170 -170 0 0 0.2 0.2 {}
T {8 x M3 at 8 x current, so VSG matches M3 and the systematic offset cancels} 250 -150 0 0 0.2 0.2 {}
T {8 units, 8 uA} 380 150 0 0 0.2 0.2 {}
T {21 pF Miller cap keeps crossover near 200 kHz; 26 kOhm puts its zero where the lead
offsets the summing-node pole of the 9 pF input gate. RZ is two 12.285 um segments at 0.35 um, since it needs no match} 440 -40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -60 0 0 {name=RZA L=12.285 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l34 lab=zmid}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 40 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 0 {name=l36 lab=z}
C {devices/lab_pin.sym} 520 70 0 0 {name=l37 lab=a}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -60 0 0 {name=RZB L=12.285 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l3001 lab=zmid}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l3002 lab=z}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l3003 lab=VSS}
T {DEGENERATION RESISTORS} -400 330 0 0 0.3 0.3 {}
T {each resistor is its eight drawn segments of 57.35 um at 0.69 um, 220.6 kOhm in all} -400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 460 0 0 {name=RS3A L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 430 0 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} -400 490 0 0 {name=l401 lab=rs3_1}
C {devices/lab_pin.sym} -420 460 0 0 {name=l402 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -320 460 0 0 {name=RS3B L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 430 0 0 {name=l403 lab=rs3_1}
C {devices/lab_pin.sym} -320 490 0 0 {name=l404 lab=rs3_2}
C {devices/lab_pin.sym} -340 460 0 0 {name=l405 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -240 460 0 0 {name=RS3C L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 430 0 0 {name=l406 lab=rs3_2}
C {devices/lab_pin.sym} -240 490 0 0 {name=l407 lab=rs3_3}
C {devices/lab_pin.sym} -260 460 0 0 {name=l408 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 460 0 0 {name=RS3D L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 430 0 0 {name=l409 lab=rs3_3}
C {devices/lab_pin.sym} -160 490 0 0 {name=l410 lab=rs3_4}
C {devices/lab_pin.sym} -180 460 0 0 {name=l411 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -80 460 0 0 {name=RS3E L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 430 0 0 {name=l412 lab=rs3_4}
C {devices/lab_pin.sym} -80 490 0 0 {name=l413 lab=rs3_5}
C {devices/lab_pin.sym} -100 460 0 0 {name=l414 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 460 0 0 {name=RS3F L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l415 lab=rs3_5}
C {devices/lab_pin.sym} 0 490 0 0 {name=l416 lab=rs3_6}
C {devices/lab_pin.sym} -20 460 0 0 {name=l417 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 460 0 0 {name=RS3G L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 430 0 0 {name=l418 lab=rs3_6}
C {devices/lab_pin.sym} 80 490 0 0 {name=l419 lab=rs3_7}
C {devices/lab_pin.sym} 60 460 0 0 {name=l420 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 460 0 0 {name=RS3H L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 430 0 0 {name=l421 lab=rs3_7}
C {devices/lab_pin.sym} 160 490 0 0 {name=l422 lab=s3}
C {devices/lab_pin.sym} 140 460 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 580 0 0 {name=RS4A L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 550 0 0 {name=l424 lab=VDD}
C {devices/lab_pin.sym} -400 610 0 0 {name=l425 lab=rs4_1}
C {devices/lab_pin.sym} -420 580 0 0 {name=l426 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -320 580 0 0 {name=RS4B L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 550 0 0 {name=l427 lab=rs4_1}
C {devices/lab_pin.sym} -320 610 0 0 {name=l428 lab=rs4_2}
C {devices/lab_pin.sym} -340 580 0 0 {name=l429 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -240 580 0 0 {name=RS4C L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 550 0 0 {name=l430 lab=rs4_2}
C {devices/lab_pin.sym} -240 610 0 0 {name=l431 lab=rs4_3}
C {devices/lab_pin.sym} -260 580 0 0 {name=l432 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 580 0 0 {name=RS4D L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 550 0 0 {name=l433 lab=rs4_3}
C {devices/lab_pin.sym} -160 610 0 0 {name=l434 lab=rs4_4}
C {devices/lab_pin.sym} -180 580 0 0 {name=l435 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -80 580 0 0 {name=RS4E L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 550 0 0 {name=l436 lab=rs4_4}
C {devices/lab_pin.sym} -80 610 0 0 {name=l437 lab=rs4_5}
C {devices/lab_pin.sym} -100 580 0 0 {name=l438 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 580 0 0 {name=RS4F L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l439 lab=rs4_5}
C {devices/lab_pin.sym} 0 610 0 0 {name=l440 lab=rs4_6}
C {devices/lab_pin.sym} -20 580 0 0 {name=l441 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 580 0 0 {name=RS4G L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 550 0 0 {name=l442 lab=rs4_6}
C {devices/lab_pin.sym} 80 610 0 0 {name=l443 lab=rs4_7}
C {devices/lab_pin.sym} 60 580 0 0 {name=l444 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 580 0 0 {name=RS4H L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 550 0 0 {name=l445 lab=rs4_7}
C {devices/lab_pin.sym} 160 610 0 0 {name=l446 lab=s4}
C {devices/lab_pin.sym} 140 580 0 0 {name=l447 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 700 0 0 {name=RD3A L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 670 0 0 {name=l448 lab=d3}
C {devices/lab_pin.sym} -400 730 0 0 {name=l449 lab=rd3_1}
C {devices/lab_pin.sym} -420 700 0 0 {name=l450 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -320 700 0 0 {name=RD3B L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 670 0 0 {name=l451 lab=rd3_1}
C {devices/lab_pin.sym} -320 730 0 0 {name=l452 lab=rd3_2}
C {devices/lab_pin.sym} -340 700 0 0 {name=l453 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -240 700 0 0 {name=RD3C L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 670 0 0 {name=l454 lab=rd3_2}
C {devices/lab_pin.sym} -240 730 0 0 {name=l455 lab=rd3_3}
C {devices/lab_pin.sym} -260 700 0 0 {name=l456 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 700 0 0 {name=RD3D L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 670 0 0 {name=l457 lab=rd3_3}
C {devices/lab_pin.sym} -160 730 0 0 {name=l458 lab=rd3_4}
C {devices/lab_pin.sym} -180 700 0 0 {name=l459 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -80 700 0 0 {name=RD3E L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 670 0 0 {name=l460 lab=rd3_4}
C {devices/lab_pin.sym} -80 730 0 0 {name=l461 lab=rd3_5}
C {devices/lab_pin.sym} -100 700 0 0 {name=l462 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 700 0 0 {name=RD3F L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l463 lab=rd3_5}
C {devices/lab_pin.sym} 0 730 0 0 {name=l464 lab=rd3_6}
C {devices/lab_pin.sym} -20 700 0 0 {name=l465 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 700 0 0 {name=RD3G L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 670 0 0 {name=l466 lab=rd3_6}
C {devices/lab_pin.sym} 80 730 0 0 {name=l467 lab=rd3_7}
C {devices/lab_pin.sym} 60 700 0 0 {name=l468 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 700 0 0 {name=RD3H L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 670 0 0 {name=l469 lab=rd3_7}
C {devices/lab_pin.sym} 160 730 0 0 {name=l470 lab=d1}
C {devices/lab_pin.sym} 140 700 0 0 {name=l471 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 820 0 0 {name=RD4A L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 790 0 0 {name=l472 lab=a}
C {devices/lab_pin.sym} -400 850 0 0 {name=l473 lab=rd4_1}
C {devices/lab_pin.sym} -420 820 0 0 {name=l474 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -320 820 0 0 {name=RD4B L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 790 0 0 {name=l475 lab=rd4_1}
C {devices/lab_pin.sym} -320 850 0 0 {name=l476 lab=rd4_2}
C {devices/lab_pin.sym} -340 820 0 0 {name=l477 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -240 820 0 0 {name=RD4C L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 790 0 0 {name=l478 lab=rd4_2}
C {devices/lab_pin.sym} -240 850 0 0 {name=l479 lab=rd4_3}
C {devices/lab_pin.sym} -260 820 0 0 {name=l480 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -160 820 0 0 {name=RD4D L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 790 0 0 {name=l481 lab=rd4_3}
C {devices/lab_pin.sym} -160 850 0 0 {name=l482 lab=rd4_4}
C {devices/lab_pin.sym} -180 820 0 0 {name=l483 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -80 820 0 0 {name=RD4E L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 790 0 0 {name=l484 lab=rd4_4}
C {devices/lab_pin.sym} -80 850 0 0 {name=l485 lab=rd4_5}
C {devices/lab_pin.sym} -100 820 0 0 {name=l486 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 820 0 0 {name=RD4F L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 790 0 0 {name=l487 lab=rd4_5}
C {devices/lab_pin.sym} 0 850 0 0 {name=l488 lab=rd4_6}
C {devices/lab_pin.sym} -20 820 0 0 {name=l489 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 820 0 0 {name=RD4G L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 790 0 0 {name=l490 lab=rd4_6}
C {devices/lab_pin.sym} 80 850 0 0 {name=l491 lab=rd4_7}
C {devices/lab_pin.sym} 60 820 0 0 {name=l492 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 820 0 0 {name=RD4H L=57.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 790 0 0 {name=l493 lab=rd4_7}
C {devices/lab_pin.sym} 160 850 0 0 {name=l494 lab=d2}
C {devices/lab_pin.sym} 140 820 0 0 {name=l495 lab=VSS}

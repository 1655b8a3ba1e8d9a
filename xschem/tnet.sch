v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {T-NETWORK} -340 -330 0 0 0.3 0.3 {}
T {SHUNT LADDER} -40 -330 0 0 0.3 0.3 {}
T {OUT/3 DIVIDER} 1040 -330 0 0 0.3 0.3 {}
T {R_T = R1 + R3 + R1 R3 G2, code 32 gives 100 kOhm} -340 -300 0 0 0.2 0.2 {}
T {30.1 kOhm as two segments, sets shunt current I R1 G2;
0.69 um as R3} -380 -150 0 0 0.2 0.2 {}
T {44.0 kOhm as two segments. R1 and R3 are 0.69 um: the process corners move poly width,
which shifts them half as far as the 0.35 um legs, so R1 R3 G2 holds and R_T moves 1.2 % from tt to ss or ff
(3.4 % with both arms at 0.35 um)} -220 -130 0 0 0.2 0.2 {}
T {fixed G2, six short units (669 kOhm), sets code 32 near 100 kOhm} -60 -40 0 0 0.2 0.2 {}
T {branch k is 1.78 MOhm / 2^k, one LSB is 741 Ohm of R_T (0.74 %).
Codes 0 to 63 span 76 to 123 kOhm, so that the code found at 27 C stays between 3 and 61
at every process and resistor corner, leaving room for the temperature table's -3 to +2 codes.
Every leg is 0.35 um, one width, so that the binary ratios hold over the resistor corners, where the
effective width moves; legs drawn at 0.69 and 0.35 um together left 0.26 LSB of DNL at ss_cold.
Each leg is drawn as units of one array, so L here is its units in series with the heads between them,
and legs of short units are entered unit by unit to stay within 1 % of their drawn length:
RB5 and RB4, 2 and 4 units of 27.05 um, whose 31 to 32 step has 0.16 LSB sigma of mismatch;
RB3, RB2 and RF, 2, 4 and 6 units of 111.14 um; RB1, RB0 and RBH, 2, 4 and 8 units of 447.43 um} 100 -300 0 0 0.2 0.2 {}
T {switches at the VCM end, W/L scaled with the branch so Ron stays near 0.3 % of it at tt
and 0.7 % at ss, 0 C and 1.62 V, where the gate has least overdrive above VCM} 100 120 0 0 0.2 0.2 {}
T {half-LSB branch, off during the searches; in use it carries the lowest bit of the mean of the two searches} 820 -40 0 0 0.2 0.2 {}
T {three matched 0.9 MOhm units, 0.6 MOhm at the tap; 0.69 um and 477.3 um a segment, equal to 692.5 um at W = 1 um and to the comparator network it must match;
each unit is four segments placed A B C A B C A B C A B C between end dummies, so gradients cancel} 1040 -300 0 0 0.2 0.2 {}
T {Ron near 130 Ohm, 0.01% of the ratio} 1080 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -260 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -560 -230 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -560 -200 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -540 -170 0 0 {name=p4 lab=third}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=trim5}
C {devices/ipin.sym} -560 -110 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} -560 -80 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -560 -50 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} -560 -20 0 0 {name=p9 lab=trim1}
C {devices/ipin.sym} -560 10 0 0 {name=p10 lab=trim0}
C {devices/ipin.sym} -560 40 0 0 {name=p11 lab=tm}
C {devices/ipin.sym} -560 70 0 0 {name=p12 lab=half}
C {devices/iopin.sym} -560 100 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -560 130 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -340 -200 0 0 {name=R1A L=30.838 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -340 -230 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -340 -170 0 0 {name=l2 lab=arm1}
C {devices/lab_pin.sym} -360 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -200 0 0 {name=R3A L=45.637 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l4 lab=out}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l5 lab=arm3}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -100 0 0 {name=RF L=671.65 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l7 lab=t}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -100 0 0 {name=RB5A L=27.052 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l10 lab=t}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l11 lab=leg5}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=MS5 L=0.5 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 10 0 0 {name=l13 lab=n5}
C {devices/lab_pin.sym} 80 40 0 0 {name=l14 lab=trim5}
C {devices/lab_pin.sym} 120 70 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 120 40 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -100 0 0 {name=RB4A L=27.052 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l17 lab=t}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l18 lab=leg4}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 40 0 0 {name=MS4 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 10 0 0 {name=l20 lab=n4}
C {devices/lab_pin.sym} 220 40 0 0 {name=l21 lab=trim4}
C {devices/lab_pin.sym} 260 70 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 260 40 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=RB3 L=223.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l24 lab=t}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 40 0 0 {name=MS3 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 10 0 0 {name=l27 lab=n3}
C {devices/lab_pin.sym} 360 40 0 0 {name=l28 lab=trim3}
C {devices/lab_pin.sym} 400 70 0 0 {name=l29 lab=vcm}
C {devices/lab_pin.sym} 400 40 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -100 0 0 {name=RB2 L=447.44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l31 lab=t}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l32 lab=n2}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 40 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 10 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 500 40 0 0 {name=l35 lab=trim2}
C {devices/lab_pin.sym} 540 70 0 0 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 540 40 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 -100 0 0 {name=RB1 L=895.84 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l38 lab=t}
C {devices/lab_pin.sym} 680 -70 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 40 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 10 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 640 40 0 0 {name=l42 lab=trim1}
C {devices/lab_pin.sym} 680 70 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 680 40 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -100 0 0 {name=RB0 L=1792.67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l45 lab=t}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l46 lab=n0}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=MS0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 10 0 0 {name=l48 lab=n0}
C {devices/lab_pin.sym} 780 40 0 0 {name=l49 lab=trim0}
C {devices/lab_pin.sym} 820 70 0 0 {name=l50 lab=vcm}
C {devices/lab_pin.sym} 820 40 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -100 0 0 {name=RBH L=3586.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -130 0 0 {name=l52 lab=t}
C {devices/lab_pin.sym} 960 -70 0 0 {name=l53 lab=nh}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 40 0 0 {name=MSH L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 10 0 0 {name=l55 lab=nh}
C {devices/lab_pin.sym} 920 40 0 0 {name=l56 lab=half}
C {devices/lab_pin.sym} 960 70 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 960 40 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 140 0 0 {name=MD L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 110 0 0 {name=l79 lab=d0}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l80 lab=tm}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -200 0 0 {name=RD1A L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=l200 lab=out}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l201 lab=upper_1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -200 0 0 {name=RD1B L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l203 lab=upper_1}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l204 lab=upper_2}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -200 0 0 {name=RD1C L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l206 lab=upper_2}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l207 lab=upper_3}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 -200 0 0 {name=RD1D L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -230 0 0 {name=l209 lab=upper_3}
C {devices/lab_pin.sym} 1280 -170 0 0 {name=l210 lab=d2}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -100 0 0 {name=RD2A L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l212 lab=d2}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l213 lab=middle_1}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -100 0 0 {name=RD2B L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l215 lab=middle_1}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l216 lab=middle_2}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -100 0 0 {name=RD2C L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l218 lab=middle_2}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l219 lab=middle_3}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 -100 0 0 {name=RD2D L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l221 lab=middle_3}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l222 lab=third}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 0 0 0 {name=RD3A L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l224 lab=third}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l225 lab=lower_1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 0 0 0 {name=RD3B L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l227 lab=lower_1}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l228 lab=lower_2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=RD3C L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l230 lab=lower_2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l231 lab=lower_3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 0 0 0 {name=RD3D L=477.3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l233 lab=lower_3}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l234 lab=d0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 -200 0 0 {name=R1B L=30.838 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -230 0 0 {name=l3001 lab=arm1}
C {devices/lab_pin.sym} -420 -170 0 0 {name=l3002 lab=t}
C {devices/lab_pin.sym} -440 -200 0 0 {name=l3003 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -120 -200 0 0 {name=R3B L=45.637 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l3101 lab=arm3}
C {devices/lab_pin.sym} -120 -170 0 0 {name=l3102 lab=t}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l3103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 200 0 0 {name=RB4B L=27.052 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l320 lab=leg4}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l321 lab=leg4b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 200 0 0 {name=RB4C L=27.052 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l330 lab=leg4b}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l331 lab=leg4c}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 200 0 0 {name=RB4D L=27.052 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l333 lab=leg4c}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l334 lab=n4}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 200 0 0 {name=RB5B L=27.052 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l336 lab=leg5}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l337 lab=n5}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l338 lab=VSS}

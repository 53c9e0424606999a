v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -260 0 0 {name=p2 lab=FB}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=TRIM4}
T {16 units, next to vout so its switch source stays at vout} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R4[15:0] W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VOUT,SEG4[14:0]}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=SEG4[14:0],S4}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {8 units} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R3[7:0] W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l4 lab=S4,SEG3[6:0]}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=SEG3[6:0],S3}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=VSS}
T {4 units} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2[3:0] W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l7 lab=S3,SEG2[2:0]}
C {lab_pin.sym} 0 30 0 0 {name=l8 lab=SEG2[2:0],S2}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=VSS}
T {2 units} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1[1:0] W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l10 lab=S2,SEG1}
C {lab_pin.sym} 0 230 0 0 {name=l11 lab=SEG1,S1}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=VSS}
T {one unit of 18.75 kohm with its heads, the trim step of 3.75 mv} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R0 W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=S0}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=VSS}
T {144 fixed units, so code 16 gives 1.8 v from 1.2 v} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RF[143:0] W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l16 lab=S0,FIXED[142:0]}
C {lab_pin.sym} 0 630 0 0 {name=l17 lab=FIXED[142:0],FB}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=VSS}
T {320 units, w of 0.35 um keeps the body capacitance and area small at 0.03 percent ratio spread} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RB[319:0] W=0.35 L=17.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l19 lab=FB,BOTTOM[318:0]}
C {lab_pin.sym} 0 830 0 0 {name=l20 lab=BOTTOM[318:0],VSS}
C {lab_pin.sym} -20 800 0 0 {name=l21 lab=VSS}
T {one unit switch of 3.6 kohm, 1.2 percent of its 16 units} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l22 lab=VOUT}
C {lab_pin.sym} 580 -400 0 0 {name=l23 lab=TRIM4}
C {lab_pin.sym} 620 -370 0 0 {name=l24 lab=S4}
C {lab_pin.sym} 620 -400 0 0 {name=l25 lab=VOUT}
T {two unit switches, on-resistance scaled with the weight} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3[1:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=S4}
C {lab_pin.sym} 580 -200 0 0 {name=l27 lab=TRIM3}
C {lab_pin.sym} 620 -170 0 0 {name=l28 lab=S3}
C {lab_pin.sym} 620 -200 0 0 {name=l29 lab=VOUT}
T {four unit switches} 640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M2[3:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l30 lab=S3}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=TRIM2}
C {lab_pin.sym} 620 30 0 0 {name=l32 lab=S2}
C {lab_pin.sym} 620 0 0 0 {name=l33 lab=VOUT}
T {eight unit switches} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M1[7:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l34 lab=S2}
C {lab_pin.sym} 580 200 0 0 {name=l35 lab=TRIM1}
C {lab_pin.sym} 620 230 0 0 {name=l36 lab=S1}
C {lab_pin.sym} 620 200 0 0 {name=l37 lab=VOUT}
T {sixteen unit switches, 230 ohm across the single unit} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M0[15:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l38 lab=S1}
C {lab_pin.sym} 580 400 0 0 {name=l39 lab=TRIM0}
C {lab_pin.sym} 620 430 0 0 {name=l40 lab=S0}
C {lab_pin.sym} 620 400 0 0 {name=l41 lab=VOUT}
T {1.2 pf keeps fb within 2 db and 5 degrees of its dc ratio up to 10 mhz, the bare divider falls 3 db at 140 khz} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l42 lab=FB}
C {lab_pin.sym} 1000 -370 0 0 {name=l43 lab=VOUT}
T {estimated wire load, routes to both ota inputs} 1040 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -200 0 0 {name=C2 value=15f}
C {lab_pin.sym} 1000 -230 0 0 {name=l44 lab=FB}
C {lab_pin.sym} 1000 -170 0 0 {name=l45 lab=VSS}
T {estimated wire load of the switch taps} 1040 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=C3[4:0] value=3f}
C {lab_pin.sym} 1000 -30 0 0 {name=l46 lab=S4,S3,S2,S1,S0}
C {lab_pin.sym} 1000 30 0 0 {name=l47 lab=VSS}

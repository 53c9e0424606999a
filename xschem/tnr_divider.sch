v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -700 0 1 {name=p1 lab=VOUT}
C {opin.sym} 1500 600 0 0 {name=p2 lab=FB}
C {iopin.sym} -500 850 0 1 {name=p3 lab=VSS}
C {ipin.sym} 560 300 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} 560 100 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} 560 -100 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} 560 -300 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} 560 -500 0 0 {name=p8 lab=TRIM4}
C {opin.sym} 1500 450 0 0 {name=p9 lab=TAP}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=R4[15:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {16 units, next to VOUT so its
switch source stays at VOUT} 140 -525 0 0 0.2 0.2 {}
N 0 -530 0 -560 {lab=VOUT,SEG4[14:0]}
C {lab_pin.sym} 0 -560 2 0 {name=l1 lab=VOUT,SEG4[14:0]}
N 0 -470 0 -440 {lab=SEG4[14:0],S4}
C {lab_pin.sym} 0 -440 2 0 {name=l2 lab=SEG4[14:0],S4}
N -20 -500 -220 -500 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R3[7:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {8 units} 140 -325 0 0 0.2 0.2 {}
N 0 -330 0 -360 {lab=S4,SEG3[6:0]}
C {lab_pin.sym} 0 -360 2 0 {name=l3 lab=S4,SEG3[6:0]}
N 0 -270 0 -240 {lab=SEG3[6:0],S3}
C {lab_pin.sym} 0 -240 2 0 {name=l4 lab=SEG3[6:0],S3}
N -20 -300 -220 -300 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R2[3:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {4 units} 140 -125 0 0 0.2 0.2 {}
N 0 -130 0 -160 {lab=S3,SEG2[2:0]}
C {lab_pin.sym} 0 -160 2 0 {name=l5 lab=S3,SEG2[2:0]}
N 0 -70 0 -40 {lab=SEG2[2:0],S2}
C {lab_pin.sym} 0 -40 2 0 {name=l6 lab=SEG2[2:0],S2}
N -20 -100 -220 -100 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R1[1:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {2 units} 140 75 0 0 0.2 0.2 {}
N 0 70 0 40 {lab=S2,SEG1}
C {lab_pin.sym} 0 40 2 0 {name=l7 lab=S2,SEG1}
N 0 130 0 160 {lab=SEG1,S1}
C {lab_pin.sym} 0 160 2 0 {name=l8 lab=SEG1,S1}
N -20 100 -220 100 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R0 L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {one unit of 18.75 kohm with its heads,
the trim step of 3.75 mV} 140 275 0 0 0.2 0.2 {}
N -20 300 -220 300 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RF[124:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {125 of the 144 fixed units, so code 16
gives 1.8 V from 1.2 V} 140 475 0 0 0.2 0.2 {}
N 0 470 0 440 {lab=S0,FIXED[123:0]}
C {lab_pin.sym} 0 440 2 0 {name=l9 lab=S0,FIXED[123:0]}
N 0 530 0 560 {lab=FIXED[123:0],TAP}
C {lab_pin.sym} 0 560 2 0 {name=l10 lab=FIXED[123:0],TAP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 420 0 0 {name=RT[18:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {19 fixed units below TAP, which then sits
at 320/339 of VOUT when FB equals VREF} 1140 340 0 0 0.2 0.2 {}
N 1100 390 1100 360 {lab=TAP,TAPLEG[17:0]}
C {lab_pin.sym} 1100 360 2 0 {name=l19 lab=TAP,TAPLEG[17:0]}
N 1100 450 1100 480 {lab=TAPLEG[17:0],FB}
C {lab_pin.sym} 1100 480 2 0 {name=l20 lab=TAPLEG[17:0],FB}
N 1080 420 1040 420 {lab=VSS}
C {lab_pin.sym} 1040 420 0 0 {name=l21 lab=VSS}
N 1500 450 1440 450 {lab=TAP}
C {lab_pin.sym} 1440 450 0 0 {name=l22 lab=TAP}
N -20 500 -220 500 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 0 0 {name=RB[319:0] L=17.88 model=res_high_po_0p35 spiceprefix=X mult=1}
T {320 units, W of 0.35 um keeps the
body capacitance and area small
at 0.03 percent ratio spread} 140 675 0 0 0.2 0.2 {}
N 0 670 0 640 {lab=FB,BOTTOM[318:0]}
C {lab_pin.sym} 0 640 2 0 {name=l11 lab=FB,BOTTOM[318:0]}
N 0 730 0 760 {lab=BOTTOM[318:0],VSS}
C {lab_pin.sym} 0 760 2 0 {name=l12 lab=BOTTOM[318:0],VSS}
N -20 700 -220 700 {lab=VSS}
N 0 270 0 200 {lab=S1}
N 0 330 0 400 {lab=S0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {one unit switch of 3.6 kohm,
1.2 percent of its 16 units} 870 -525 0 0 0.2 0.2 {}
N 560 -500 680 -500 {lab=TRIM4}
N 720 -500 840 -500 {lab=VOUT}
N 720 -530 720 -700 {lab=VOUT}
N 720 -470 720 -400 {lab=S4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=M3[1:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two unit switches, on-resistance
scaled with the weight} 870 -325 0 0 0.2 0.2 {}
N 560 -300 680 -300 {lab=TRIM3}
N 720 -300 840 -300 {lab=VOUT}
N 720 -330 720 -400 {lab=S4}
N 720 -270 720 -200 {lab=S3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M2[3:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {four unit switches} 870 -125 0 0 0.2 0.2 {}
N 560 -100 680 -100 {lab=TRIM2}
N 720 -100 840 -100 {lab=VOUT}
N 720 -130 720 -200 {lab=S3}
N 720 -70 720 0 {lab=S2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=M1[7:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {eight unit switches} 870 75 0 0 0.2 0.2 {}
N 560 100 680 100 {lab=TRIM1}
N 720 100 840 100 {lab=VOUT}
N 720 70 720 0 {lab=S2}
N 720 130 720 200 {lab=S1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 300 0 0 {name=M0[15:0] W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sixteen unit switches, 230 ohm
across the single unit} 870 275 0 0 0.2 0.2 {}
N 560 300 680 300 {lab=TRIM0}
N 720 300 840 300 {lab=VOUT}
N 720 270 720 200 {lab=S1}
N 720 330 720 400 {lab=S0}
N 840 -700 840 -500 {lab=VOUT}
N 840 -500 840 -300 {lab=VOUT}
N 840 -300 840 -100 {lab=VOUT}
N 840 -100 840 100 {lab=VOUT}
N 840 100 840 300 {lab=VOUT}
N 720 -400 -120 -400 {lab=S4}
N -120 -400 -160 -400 {lab=S4}
C {lab_pin.sym} -160 -400 0 0 {name=l13 lab=S4}
N 720 -200 -120 -200 {lab=S3}
N -120 -200 -160 -200 {lab=S3}
C {lab_pin.sym} -160 -200 0 0 {name=l14 lab=S3}
N 720 0 -120 0 {lab=S2}
N -120 0 -160 0 {lab=S2}
C {lab_pin.sym} -160 0 0 0 {name=l15 lab=S2}
N 720 200 0 200 {lab=S1}
N 0 200 -120 200 {lab=S1}
N -120 200 -160 200 {lab=S1}
C {lab_pin.sym} -160 200 0 0 {name=l16 lab=S1}
N 720 400 0 400 {lab=S0}
N 0 400 -120 400 {lab=S0}
N -120 400 -160 400 {lab=S0}
C {lab_pin.sym} -160 400 0 0 {name=l17 lab=S0}
N -220 -500 -220 -340 {lab=VSS}
N -220 -340 -220 -300 {lab=VSS}
N -220 -300 -220 -140 {lab=VSS}
N -220 -140 -220 -100 {lab=VSS}
N -220 -100 -220 60 {lab=VSS}
N -220 60 -220 100 {lab=VSS}
N -220 100 -220 260 {lab=VSS}
N -220 260 -220 300 {lab=VSS}
N -220 300 -220 460 {lab=VSS}
N -220 460 -220 500 {lab=VSS}
N -220 500 -220 700 {lab=VSS}
N -220 700 -220 850 {lab=VSS}
N 1500 600 1400 600 {lab=FB}
N 1400 600 1300 600 {lab=FB}
N 1300 600 -160 600 {lab=FB}
C {lab_pin.sym} -160 600 0 0 {name=l18 lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 2 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {1.2 pF keeps FB within 2 dB and 5 degrees
of its DC ratio up to 10 MHz, the bare
divider falls 3 dB at 140 kHz} 1400 -20 0 0 0.2 0.2 {}
N 1300 -30 1300 -700 {lab=VOUT}
N 1300 30 1300 600 {lab=FB}
N -500 -700 720 -700 {lab=VOUT}
N 720 -700 840 -700 {lab=VOUT}
N 840 -700 1300 -700 {lab=VOUT}
N -500 850 -220 850 {lab=VSS}
N -220 850 1400 850 {lab=VSS}
T {first wired form typed by xschem/wired_sheets.py, edited by hand since} -500 930 0 0 0.2 0.2 {}

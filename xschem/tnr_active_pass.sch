v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=VIN}
C {iopin.sym} 1000 -100 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=PGA}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=ACT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {gate pull-up, lifts the 3 pF pass gate
to VIN in well under 1 us when
standby begins} 170 -345 0 0 0.2 0.2 {}
N -400 -300 -20 -300 {lab=ACT}
N 20 -330 20 -400 {lab=VIN}
N 20 -300 140 -300 {lab=VIN}
N 140 -300 140 -400 {lab=VIN}
N 20 -270 20 -200 {lab=PGA}
N -400 -200 20 -200 {lab=PGA}
N 20 -200 460 -200 {lab=PGA}
N 460 -200 700 -200 {lab=PGA}
N 700 -200 740 -200 {lab=PGA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -200 0 0 {name=M1 W=1500 L=1 nf=30 mult=1 ad=232 as=232 pd=1609.28 ps=1609.28 nrd=0.000193 nrs=0.000193 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {30 fingers of 50 um, 13.5 mA at ss and 70 C
with 1.9 V source-gate and 0.4 V across,
so 10 mA holds with margin at 2.2 V} 930 -260 0 0 0.2 0.2 {}
T {junction areas and perimeters as drawn in
layout/tnr_active_pass.tcl, two halves of 15
fingers with 16 drain strips of 0.29 um} 930 -204 0 0 0.2 0.2 {}
N 780 -230 780 -400 {lab=VIN}
N 780 -200 900 -200 {lab=VIN}
N 900 -200 900 -400 {lab=VIN}
N 780 -170 780 -100 {lab=VOUT}
N 780 -100 1000 -100 {lab=VOUT}
N -400 -400 20 -400 {lab=VIN}
N 20 -400 140 -400 {lab=VIN}
N 140 -400 460 -400 {lab=VIN}
N 460 -400 780 -400 {lab=VIN}
N 780 -400 900 -400 {lab=VIN}
C {iopin.sym} 1400 -100 0 0 {name=p5 lab=SNS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M3 W=1.5 L=1 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sense device at 1/1000 of the pass
width and the same length, its drain
held at VOUT by the cascode of tnr_limit} 1340 -260 0 0 0.2 0.2 {}
N 700 -200 700 -20 {lab=PGA}
N 700 -20 1160 -20 {lab=PGA}
N 1160 -20 1160 -200 {lab=PGA}
N 1160 -200 1180 -200 {lab=PGA}
N 900 -400 1220 -400 {lab=VIN}
N 1220 -230 1220 -400 {lab=VIN}
N 1220 -200 1300 -200 {lab=VIN}
N 1300 -200 1300 -400 {lab=VIN}
N 1220 -400 1300 -400 {lab=VIN}
N 1220 -170 1220 -100 {lab=SNS}
N 1220 -100 1400 -100 {lab=SNS}
T {first wired form typed by xschem/wired_sheets.py, edited by hand since} -400 -20 0 0 0.2 0.2 {}

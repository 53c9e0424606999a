v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=VIN}
C {iopin.sym} 1000 -100 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=PGS}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=ACTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {minimum size, it only has to lift PGS
to VIN against OTA leakage} 170 -345 0 0 0.2 0.2 {}
N -400 -300 -20 -300 {lab=ACTB}
N 20 -330 20 -400 {lab=VIN}
N 20 -300 140 -300 {lab=VIN}
N 140 -300 140 -400 {lab=VIN}
N 20 -270 20 -200 {lab=PGS}
N -400 -200 20 -200 {lab=PGS}
N 20 -200 460 -200 {lab=PGS}
N 460 -200 740 -200 {lab=PGS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -200 0 0 {name=M1 W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two 10 um fingers give 50 uA at 2.2 V
and ss_cold with PGS at 0.77 V, so the
OTA pair stays in saturation} 930 -260 0 0 0.2 0.2 {}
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
T {first wired form typed by xschem/wired_sheets.py, edited by hand since} -400 -20 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two 10 um fingers give 50 uA at 2.2 V and ss_cold with PGS at 0.77 V, so the OTA pair stays in saturation} 80 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=1 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PGS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {minimum size, it only has to lift PGS to VIN against OTA leakage} 80 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ACTB}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=PGS}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VIN}
T {estimated wire load} 80 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=C1 value=5f}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=PGS}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=VIN}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=PGS}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=ACTB}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {30 fingers of 50 um, 13.5 mA at ss and 70 C with 1.9 V source-gate and 0.4 V across, so 10 mA holds with margin at 2.2 V} 80 -120 0 0 0.2 0.2 {}
T {junction areas and perimeters from the finger geometry, 15 shared drain strips of 0.58 um} 80 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1500 L=1 nf=30 mult=1 ad=435 as=435 pd=1517.4 ps=1617.4 nrd=0.000193 nrs=0.000193 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PGA}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {gate pull-up, lifts the 3 pF pass gate to VIN in well under 1 us when standby begins} 80 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ACT}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=PGA}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VIN}
T {estimated wire load, the gate runs across the whole device} 80 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=C1 value=20f}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=PGA}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=VIN}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=PGA}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=ACT}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three 20 um pull-ups in series make one weak device, the only static current in active mode (0.9 uA at tt, 1.7 uA at ff and 4.0 V); it holds X at VIN from power-up, so the macro wakes in standby} -300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1[2:0] W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VIN,PULL1,PULL2}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=PULL1,PULL2,X}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VIN}
T {pull-down, overrides the pull-up many times over with STATE at 1.8 V at ss_cold} -300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=STATE}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {VIN-domain inverters, small loads, so near-minimum devices} 200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -60 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=ACT}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=ACT}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=X}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -60 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 480 -60 0 0 {name=l18 lab=ACT}
C {lab_pin.sym} 520 -30 0 0 {name=l19 lab=ACTB}
C {lab_pin.sym} 520 -60 0 0 {name=l20 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 60 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=ACTB}
C {lab_pin.sym} 480 60 0 0 {name=l22 lab=ACT}
C {lab_pin.sym} 520 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 60 0 0 {name=l24 lab=VSS}
T {estimated wire load} 700 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 0 0 0 {name=C1 value=3f}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=X}
C {lab_pin.sym} 700 30 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 800 0 0 0 {name=C2 value=20f}
C {lab_pin.sym} 800 -30 0 0 {name=l27 lab=ACT}
C {lab_pin.sym} 800 30 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 900 0 0 0 {name=C3 value=20f}
C {lab_pin.sym} 900 -30 0 0 {name=l29 lab=ACTB}
C {lab_pin.sym} 900 30 0 0 {name=l30 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=STATE}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ACT}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ACTB}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, 50 um^2 each for 1.2 mV threshold sigma, weak inversion at 50 nA} -260 100 0 0 0.2 0.2 {}
T {FB on the diode side, so FB above VREF raises PGS and closes the loop through the pass PMOS} -260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 60 0 0 {name=M1 W=25 L=2 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=MIR}
C {lab_pin.sym} -120 60 0 0 {name=l2 lab=FB}
C {lab_pin.sym} -80 90 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=M2 W=25 L=2 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=PGS}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 120 90 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 60 0 0 {name=l8 lab=VSS}
T {mirror load, 50 um^2 each and strong inversion, so its mismatch adds little to the input-referred offset} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -60 0 1 {name=M3 W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -120 -90 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} -80 -60 0 0 {name=l10 lab=MIR}
C {lab_pin.sym} -120 -30 0 0 {name=l11 lab=MIR}
C {lab_pin.sym} -120 -60 0 0 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -60 0 0 {name=M4 W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 80 -60 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 120 -30 0 0 {name=l15 lab=PGS}
C {lab_pin.sym} 120 -60 0 0 {name=l16 lab=VIN}
T {tail enable, series with the bias sink so the bias gate stays charged in active mode} -260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ACTB}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=ISB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {estimated wire load} 300 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 0 0 0 {name=C1 value=3f}
C {lab_pin.sym} 300 -30 0 0 {name=l21 lab=MIR}
C {lab_pin.sym} 300 30 0 0 {name=l22 lab=VSS}
C {devices/capa.sym} 400 0 0 0 {name=C2 value=3f}
C {lab_pin.sym} 400 -30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 400 30 0 0 {name=l24 lab=VSS}
C {devices/capa.sym} 500 0 0 0 {name=C3 value=5f}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=PGS}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=FB}
C {opin.sym} -400 -80 0 0 {name=p5 lab=PGS}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=ISB}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=ACTB}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -650 0 1 {name=p1 lab=VIN}
C {iopin.sym} -700 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} 700 -150 0 1 {name=p3 lab=VREF}
C {ipin.sym} -700 -150 0 0 {name=p4 lab=FB}
C {opin.sym} 700 -250 0 0 {name=p5 lab=PGS}
C {iopin.sym} 40 160 0 0 {name=p6 lab=ISB}
C {ipin.sym} -700 60 0 0 {name=p7 lab=ACTB}
T {input pair, 100 um^2 each for 0.8 mV
threshold sigma, weak inversion at 50 nA} -650 -120 0 0 0.2 0.2 {}
T {FB on the diode side, so FB above VREF raises
PGS and closes the loop through the pass PMOS} -650 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -150 0 0 {name=M1 W=50 L=2 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 1 {name=M2 W=50 L=2 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -700 -150 -320 -150 {lab=FB}
N 700 -150 320 -150 {lab=VREF}
N -280 -150 -160 -150 {lab=VSS}
N 280 -150 160 -150 {lab=VSS}
N -160 -150 -160 250 {lab=VSS}
N 160 -150 160 60 {lab=VSS}
N 160 60 160 250 {lab=VSS}
T {mirror load, each side two L=20 devices in
series, since the models stop at L=20 and the
load's mismatch set the offset at one L=20;
L=40 keeps the loads in strong inversion} -660 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -550 0 1 {name=M3A W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -400 0 1 {name=M3B W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -550 0 0 {name=M4A W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -400 0 0 {name=M4B W=2.5 L=20 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -700 -650 -400 -650 {lab=VIN}
N -400 -650 -280 -650 {lab=VIN}
N -280 -650 280 -650 {lab=VIN}
N 280 -650 400 -650 {lab=VIN}
N -280 -580 -280 -650 {lab=VIN}
N 280 -580 280 -650 {lab=VIN}
N -400 -650 -400 -550 {lab=VIN}
N -400 -550 -400 -400 {lab=VIN}
N -280 -550 -400 -550 {lab=VIN}
N -280 -400 -400 -400 {lab=VIN}
N 400 -650 400 -550 {lab=VIN}
N 400 -550 400 -400 {lab=VIN}
N 280 -550 400 -550 {lab=VIN}
N 280 -400 400 -400 {lab=VIN}
N -280 -520 -280 -430 {}
N 280 -520 280 -430 {}
N -240 -550 -200 -550 {lab=MIR}
N -200 -550 240 -550 {lab=MIR}
N -240 -400 -200 -400 {lab=MIR}
N -200 -400 240 -400 {lab=MIR}
N -200 -550 -200 -400 {lab=MIR}
N -200 -400 -200 -250 {lab=MIR}
N -280 -250 -200 -250 {lab=MIR}
C {lab_wire.sym} -240 -250 0 0 {name=l1 lab=MIR}
N -280 -370 -280 -250 {lab=MIR}
N -280 -250 -280 -180 {lab=MIR}
N 280 -370 280 -250 {lab=PGS}
N 280 -250 280 -180 {lab=PGS}
N 280 -250 700 -250 {lab=PGS}
N -280 -120 -280 -60 {lab=TAIL}
N 280 -120 280 -60 {lab=TAIL}
N -280 -60 0 -60 {lab=TAIL}
N 0 -60 280 -60 {lab=TAIL}
N 0 -60 0 30 {lab=TAIL}
C {lab_wire.sym} 0 -60 0 0 {name=l2 lab=TAIL}
T {tail enable, series with the bias sink so the bias
gate stays charged in active mode} -650 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 60 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -700 60 -40 60 {lab=ACTB}
N 0 90 0 160 {lab=ISB}
N 0 160 40 160 {lab=ISB}
N 0 60 160 60 {lab=VSS}
N -700 250 -160 250 {lab=VSS}
N -160 250 160 250 {lab=VSS}
T {first wired form typed by xschem/wired_sheets.py, edited by hand since} -700 330 0 0 0.2 0.2 {}

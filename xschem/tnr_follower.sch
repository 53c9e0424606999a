v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {native follower, W/L of 50 at L of 1 um keeps OAS light, and at ff and 70 C lifts PGA to 0.64 V below VIN, where the pass device passes 1.2 uA against the 8 uA bleed} -300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -60 0 0 {name=M1 W=50 L=1 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=OAS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=PGA}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
T {sink enable, drops under 30 mV at 6 uA so PGA can fall to 0.3 V} -300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=PGA}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ACT}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=IFS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {bleed enable, the bleed sinks the pass current that the follower cannot cut at light load} 200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 280 60 0 0 {name=l10 lab=ACT}
C {lab_pin.sym} 320 90 0 0 {name=l11 lab=IBL}
C {lab_pin.sym} 320 60 0 0 {name=l12 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=OAS}
C {opin.sym} -400 -110 0 0 {name=p4 lab=PGA}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=IFS}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=IBL}
C {ipin.sym} -400 10 0 0 {name=p8 lab=ACT}

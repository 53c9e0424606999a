v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VIN}
C {iopin.sym} -400 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=OAS}
C {opin.sym} 300 -100 0 0 {name=p4 lab=PGA}
C {iopin.sym} 760 -80 0 0 {name=p5 lab=VOUT}
C {iopin.sym} 60 100 0 0 {name=p6 lab=IFS}
C {iopin.sym} 660 100 0 0 {name=p7 lab=IBL}
C {ipin.sym} -400 0 0 0 {name=p8 lab=ACT}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -200 0 0 {name=M1 W=50 L=1 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {native follower, W/L of 50 at L of 1 um keeps
OAS light, and at ff and 70 C lifts PGA to
0.64 V below VIN, where the pass device passes
1.2 uA against the 8 uA bleed} 170 -275 0 0 0.2 0.2 {}
N -400 -300 20 -300 {lab=VIN}
N 20 -300 20 -230 {lab=VIN}
N -400 -200 -20 -200 {lab=OAS}
N 20 -170 20 -100 {lab=PGA}
N 20 -100 20 -30 {lab=PGA}
N 20 -100 300 -100 {lab=PGA}
N 20 -200 140 -200 {lab=VSS}
N 140 -200 140 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sink enable, drops under 30 mV
at 6 uA so PGA can fall to 0.3 V} 170 -15 0 0 0.2 0.2 {}
N -400 0 -100 0 {lab=ACT}
N -100 0 -20 0 {lab=ACT}
N 20 30 20 100 {lab=IFS}
N 20 100 60 100 {lab=IFS}
N 20 0 140 0 {lab=VSS}
N 140 0 140 250 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {bleed enable, the bleed sinks the pass
current that the follower cannot cut
at light load} 770 -15 0 0 0.2 0.2 {}
N -100 0 -100 160 {lab=ACT}
N -100 160 520 160 {lab=ACT}
N 520 160 520 0 {lab=ACT}
N 520 0 580 0 {lab=ACT}
N 620 -30 620 -80 {lab=VOUT}
N 620 -80 760 -80 {lab=VOUT}
N 620 30 620 100 {lab=IBL}
N 620 100 660 100 {lab=IBL}
N 620 0 740 0 {lab=VSS}
N 740 0 740 250 {lab=VSS}
N -400 250 140 250 {lab=VSS}
N 140 250 740 250 {lab=VSS}
T {first wired form typed by xschem/wired_sheets.py, edited by hand since} -400 330 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 1 {name=p1 lab=VIN}
C {iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -400 0 1 {name=p3 lab=VOUT}
C {iopin.sym} 440 -300 0 0 {name=p4 lab=SNS}
C {iopin.sym} 1440 40 0 0 {name=p5 lab=OAS}
C {iopin.sym} 440 0 0 0 {name=p6 lab=ILIM}
C {iopin.sym} 20 -100 0 0 {name=p7 lab=ILC}
C {iopin.sym} 1000 -120 0 0 {name=p8 lab=ILP}
C {ipin.sym} 760 240 0 0 {name=p9 lab=ACTB}
N -400 -500 620 -500 {lab=VIN}
N 620 -500 660 -500 {lab=VIN}
N 660 -500 920 -500 {lab=VIN}
N 920 -500 960 -500 {lab=VIN}
N 960 -500 1320 -500 {lab=VIN}
N -400 300 320 300 {lab=VSS}
N 320 300 360 300 {lab=VSS}
N 360 300 620 300 {lab=VSS}
N 620 300 660 300 {lab=VSS}
N 660 300 920 300 {lab=VSS}
N 920 300 960 300 {lab=VSS}
N 960 300 1100 300 {lab=VSS}
N 1100 300 1360 300 {lab=VSS}
N -400 -400 20 -400 {lab=VOUT}
N 20 -400 60 -400 {lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {diode from VOUT at 0.5 uA, at the
current density of M2 at 10 uA, so
the sense drain sits at VOUT at 10 mA} -380 -360 0 0 0.2 0.2 {}
N 20 -330 20 -400 {lab=VOUT}
N 20 -300 60 -300 {lab=VOUT}
N 60 -300 60 -400 {lab=VOUT}
N -20 -300 -60 -300 {lab=ILC}
N -60 -300 -60 -240 {lab=ILC}
N -60 -240 20 -240 {lab=ILC}
N 20 -270 20 -240 {lab=ILC}
N 20 -240 20 -200 {lab=ILC}
N 20 -200 20 -100 {lab=ILC}
N 20 -200 280 -200 {lab=ILC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {common-gate cascode from the sense drain,
its body on its source like M1, and 20 times
the width of M1} 480 -420 0 0 0.2 0.2 {}
N 320 -230 320 -300 {lab=SNS}
N 320 -300 360 -300 {lab=SNS}
N 360 -300 440 -300 {lab=SNS}
N 320 -200 360 -200 {lab=SNS}
N 360 -200 360 -300 {lab=SNS}
N 320 -170 320 -100 {lab=ILIM}
N 320 -100 320 0 {lab=ILIM}
N 320 0 320 40 {lab=ILIM}
N 320 40 320 70 {lab=ILIM}
N 320 0 440 0 {lab=ILIM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M3 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {takes only the sense current above the
copy on ILIM, about 1 uA in a limit} -380 60 0 0 0.2 0.2 {}
N 280 100 240 100 {lab=ILIM}
N 240 100 240 40 {lab=ILIM}
N 240 40 320 40 {lab=ILIM}
N 320 130 320 300 {lab=VSS}
N 320 100 360 100 {lab=VSS}
N 360 100 360 300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M4 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {a tenth of the excess, which sets
the limit loop's gain} 480 170 0 0 0.2 0.2 {}
N 240 100 240 180 {lab=ILIM}
N 240 180 540 180 {lab=ILIM}
N 540 180 540 100 {lab=ILIM}
N 540 100 580 100 {lab=ILIM}
N 620 130 620 300 {lab=VSS}
N 620 100 660 100 {lab=VSS}
N 660 100 660 300 {lab=VSS}
N 620 70 620 -140 {lab=MIRROR}
N 620 -140 620 -170 {lab=MIRROR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M5 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {small mirror, so its pole at 0.1 uA
stays near 20 MHz} 720 -300 0 0 0.2 0.2 {}
N 620 -230 620 -500 {lab=VIN}
N 620 -200 660 -200 {lab=VIN}
N 660 -200 660 -500 {lab=VIN}
N 580 -200 540 -200 {lab=MIRROR}
N 540 -200 540 -140 {lab=MIRROR}
N 540 -140 620 -140 {lab=MIRROR}
N 620 -140 760 -140 {lab=MIRROR}
N 760 -140 820 -140 {lab=MIRROR}
N 820 -140 820 -200 {lab=MIRROR}
N 820 -200 880 -200 {lab=MIRROR}
N 920 -230 920 -500 {lab=VIN}
N 920 -200 960 -200 {lab=VIN}
N 960 -200 960 -500 {lab=VIN}
N 920 -170 920 -60 {lab=ILP}
N 920 -60 920 70 {lab=ILP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {hold capacitor, the dominant pole of the limit,
which crosses at 0.16 MHz to 0.37 MHz in a
short, well below the follower's pole at PGA} 1140 120 0 0 0.2 0.2 {}
N 920 -60 1000 -60 {lab=ILP}
N 1000 -60 1100 -60 {lab=ILP}
N 1100 -60 1100 -30 {lab=ILP}
N 1000 -120 1000 -60 {lab=ILP}
N 1100 30 1100 300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=M7 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds the hold node at VSS in standby} 940 220 0 0 0.2 0.2 {}
N 880 100 820 100 {lab=ACTB}
N 820 100 820 240 {lab=ACTB}
N 820 240 760 240 {lab=ACTB}
N 920 130 920 300 {lab=VSS}
N 920 100 960 100 {lab=VSS}
N 960 100 960 300 {lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1300 -60 0 0 {name=M8 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {native follower that lifts OAS against the
active OTA's tail, small so that OAS stays light,
and off with its gate at VSS below the limit} 1400 -200 0 0 0.2 0.2 {}
N 1100 -60 1280 -60 {lab=ILP}
N 1320 -90 1320 -500 {lab=VIN}
N 1320 -30 1320 40 {lab=OAS}
N 1320 40 1440 40 {lab=OAS}
N 1320 -60 1360 -60 {lab=VSS}
N 1360 -60 1360 300 {lab=VSS}
C {lab_wire.sym} 760 -140 0 0 {name=l7 sig_type=std_logic lab=MIRROR}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -440 0 1 {name=p1 lab=VIN}
C {iopin.sym} -600 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p3 lab=STATE}
C {opin.sym} 2180 -120 0 0 {name=p4 lab=ACT}
C {opin.sym} 1600 -200 0 0 {name=p5 lab=ACTB}
C {ipin.sym} -600 200 0 0 {name=p6 lab=VN}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=SET}
C {lab_pin.sym} -520 -560 0 1 {name=l191 lab=SET}
N -600 -560 -520 -560 {lab=SET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 120 0 0 {name=M0 W=0.42 L=2.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -440 120 0 0 {name=l7 lab=VN}
N -400 120 -380 120 {lab=VSS}
N -380 120 -380 150 {lab=VSS}
N -380 150 -400 150 {lab=VSS}
N -400 90 -400 0 {lab=STATE}
N -400 150 -400 300 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 1 {name=M2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -40 0 0 0 {name=M1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -600 0 -400 0 {lab=STATE}
N -400 0 -60 0 {lab=STATE}
N -20 0 0 0 {lab=VSS}
N 0 0 0 30 {lab=VSS}
N 0 30 -20 30 {lab=VSS}
N -20 30 -20 300 {lab=VSS}
N -20 -300 0 -300 {lab=VIN}
N 0 -300 0 -330 {lab=VIN}
N 0 -330 -20 -330 {lab=VIN}
N -20 -330 -20 -440 {lab=VIN}
N -20 -270 -20 -200 {lab=D}
N -20 -200 -20 -30 {lab=D}
N 20 -300 60 -300 {lab=D}
N 60 -300 60 -200 {lab=D}
N 60 -200 -20 -200 {lab=D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=M3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 60 -300 380 -300 {lab=D}
N 420 -300 440 -300 {lab=VIN}
N 440 -300 440 -330 {lab=VIN}
N 440 -330 420 -330 {lab=VIN}
N 420 -330 420 -440 {lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 120 0 0 {name=M4 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l37 lab=VN}
N 420 120 440 120 {lab=VSS}
N 440 120 440 150 {lab=VSS}
N 440 150 420 150 {lab=VSS}
N 420 150 420 300 {lab=VSS}
N 420 -270 420 -120 {lab=X}
N 420 -120 420 90 {lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 20 0 0 {name=M5 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 160 0 0 {name=M6 W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 600 20 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 600 160 0 0 {name=l47 lab=VN}
N 640 20 680 20 {lab=VSS}
N 680 20 680 300 {lab=VSS}
N 640 160 660 160 {lab=VSS}
N 660 160 660 190 {lab=VSS}
N 660 190 640 190 {lab=VSS}
N 640 50 640 130 {lab=H}
N 640 190 640 300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 120 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 820 150 820 300 {lab=VSS}
N 420 -120 640 -120 {lab=X}
N 640 -120 640 -10 {lab=X}
N 640 -120 820 -120 {lab=X}
N 820 -120 820 90 {lab=X}
N 820 -120 1000 -120 {lab=X}
N 820 -120 820 -200 {lab=X}
C {lab_pin.sym} 820 -200 0 1 {name=l63 lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -300 0 0 {name=M12 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 120 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1060 -300 1080 -300 {lab=VIN}
N 1080 -300 1080 -330 {lab=VIN}
N 1080 -330 1060 -330 {lab=VIN}
N 1060 -330 1060 -440 {lab=VIN}
N 1060 120 1080 120 {lab=VSS}
N 1080 120 1080 150 {lab=VSS}
N 1080 150 1060 150 {lab=VSS}
N 1060 150 1060 300 {lab=VSS}
N 1020 -300 1000 -300 {lab=X}
N 1000 -300 1000 -120 {lab=X}
N 1000 -120 1000 120 {lab=X}
N 1000 120 1020 120 {lab=X}
N 1060 -270 1060 -120 {lab=Y}
N 1060 -120 1060 90 {lab=Y}
N 1060 -120 1120 -120 {lab=Y}
C {lab_pin.sym} 1120 -120 0 1 {name=l81 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 120 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 120 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 -300 1440 -300 {lab=VIN}
N 1440 -300 1440 -330 {lab=VIN}
N 1440 -330 1420 -330 {lab=VIN}
N 1420 -330 1420 -440 {lab=VIN}
N 1820 -300 1840 -300 {lab=VIN}
N 1840 -300 1840 -330 {lab=VIN}
N 1840 -330 1820 -330 {lab=VIN}
N 1820 -330 1820 -440 {lab=VIN}
N 1420 150 1420 210 {lab=STACK}
N 1420 270 1420 300 {lab=VSS}
C {lab_pin.sym} 1420 120 2 0 {name=l190 lab=VSS}
N 1820 120 1840 120 {lab=VSS}
N 1840 120 1840 150 {lab=VSS}
N 1840 150 1820 150 {lab=VSS}
N 1820 150 1820 300 {lab=VSS}
C {lab_pin.sym} 1300 -120 0 0 {name=l102 lab=X}
N 1300 -120 1340 -120 {lab=X}
N 1380 -300 1340 -300 {lab=X}
N 1340 -300 1340 -120 {lab=X}
N 1340 -120 1340 120 {lab=X}
N 1340 120 1380 120 {lab=X}
N 1420 -270 1420 -120 {lab=ACTB}
N 1420 -120 1420 90 {lab=ACTB}
C {devices/capa.sym} 1600 120 0 0 {name=C3 value=20f}
N 1420 -120 1600 -120 {lab=ACTB}
N 1600 -120 1600 90 {lab=ACTB}
N 1600 -120 1740 -120 {lab=ACTB}
N 1600 -120 1600 -200 {lab=ACTB}
N 1600 150 1600 300 {lab=VSS}
N 1780 -300 1740 -300 {lab=ACTB}
N 1740 -300 1740 -120 {lab=ACTB}
N 1740 -120 1740 120 {lab=ACTB}
N 1740 120 1780 120 {lab=ACTB}
N 1820 -270 1820 -120 {lab=ACT}
N 1820 -120 1820 90 {lab=ACT}
C {devices/capa.sym} 2000 120 0 0 {name=C2 value=20f}
N 1820 -120 2000 -120 {lab=ACT}
N 2000 -120 2000 90 {lab=ACT}
N 2000 -120 2180 -120 {lab=ACT}
N 2000 150 2000 300 {lab=VSS}
N -600 200 -520 200 {lab=VN}
C {lab_pin.sym} -520 200 0 1 {name=l128 lab=VN}
N -600 -440 -20 -440 {lab=VIN}
N -20 -440 420 -440 {lab=VIN}
N 420 -440 1060 -440 {lab=VIN}
N 1060 -440 1420 -440 {lab=VIN}
N 1420 -440 1820 -440 {lab=VIN}
N -600 300 -400 300 {lab=VSS}
N -400 300 -20 300 {lab=VSS}
N -20 300 420 300 {lab=VSS}
N 420 300 640 300 {lab=VSS}
N 640 300 680 300 {lab=VSS}
N 680 300 820 300 {lab=VSS}
N 820 300 1060 300 {lab=VSS}
N 1060 300 1420 300 {lab=VSS}
N 1420 300 1600 300 {lab=VSS}
N 1600 300 1820 300 {lab=VSS}
N 1820 300 2000 300 {lab=VSS}
T {M0: copy of the bias master,
14 nA at ss_cold to 34 nA at
ff_hot, so a floating STATE
reads low; it draws on the
STATE driver, not on VIN} -600 360 0 0 0.2 0.2 {}
T {M1: long and narrow, so its gate
voltages at the two sink
currents sit 0.35 V to 0.47 V
apart; its 0.7 uA at STATE of
1.8 V is the active current} -160 360 0 0 0.2 0.2 {}
T {M2, M3: equal mirror from VIN,
long to match at tens of nA; no
current while STATE is low} -160 -640 0 0 0.2 0.2 {}
T {M4: W/L of 0.21 against the bias
master's 0.5, the only sink in active
mode, sets the falling threshold and
pulls X down fast enough that the standby
tail returns within 5.4 us at ss_cold} 300 360 0 0 0.2 0.2 {}
T {M5, M6: W/L of 3, six times the bias
master's, more sink in standby, which sets
the rising threshold; M5 drops it as soon
as Y falls; M6 is small so its switching
moves VN little} 560 520 0 0 0.2 0.2 {}
T {C1: holds X low while
VIN ramps before VN} 760 360 0 0 0.2 0.2 {}
T {M11, M12: strong NMOS, weak PMOS,
so Y falls at X near 0.8 V, before
the drivers move, and X snaps} 960 360 0 0 0.2 0.2 {}
T {M7, M8, M13, M14: NAND of X and Q;
weak M8, so ACTB stays at VIN
until X passes 1.1 V; M14 is
strong, so it barely moves that
threshold; M9, M10 make ACT;
short, their loads are gates} 1340 360 0 0 0.2 0.2 {}
T {C2, C3, C4, C6 to C9: estimated wire load} 1560 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 900 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 870 2 0 {name=l200 lab=VIN}
C {lab_pin.sym} -380 930 2 0 {name=l201 lab=D}
C {lab_pin.sym} -420 900 0 0 {name=l202 lab=D}
C {lab_pin.sym} -380 900 2 0 {name=l203 lab=VIN}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -400 1100 0 0 {name=M16 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} -380 1070 2 0 {name=l204 lab=D}
C {lab_pin.sym} -380 1130 2 0 {name=l205 lab=VSS}
C {lab_pin.sym} -420 1100 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} -380 1100 2 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 900 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 870 2 0 {name=l208 lab=VIN}
C {lab_pin.sym} -80 930 2 0 {name=l209 lab=R}
C {lab_pin.sym} -120 900 0 0 {name=l210 lab=D}
C {lab_pin.sym} -80 900 2 0 {name=l211 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 1100 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 1070 2 0 {name=l212 lab=R}
C {lab_pin.sym} -80 1130 2 0 {name=l213 lab=VSS}
C {lab_pin.sym} -120 1100 0 0 {name=l214 lab=D}
C {lab_pin.sym} -80 1100 2 0 {name=l215 lab=VSS}
C {devices/capa.sym} -250 1250 0 0 {name=C4 value=10f}
C {lab_pin.sym} -250 1220 2 0 {name=l216 lab=D}
C {lab_pin.sym} -250 1280 2 0 {name=l217 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 1000 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 970 2 0 {name=l218 lab=VIN}
C {lab_pin.sym} 50 1030 2 0 {name=l219 lab=R}
C {devices/capa.sym} 50 1250 0 0 {name=C6 value=10f}
C {lab_pin.sym} 50 1220 2 0 {name=l220 lab=R}
C {lab_pin.sym} 50 1280 2 0 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=M19 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 2 0 {name=l222 lab=VIN}
C {lab_pin.sym} 420 930 2 0 {name=l223 lab=Q}
C {lab_pin.sym} 380 900 0 0 {name=l224 lab=QB}
C {lab_pin.sym} 420 900 2 0 {name=l225 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1100 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1070 2 0 {name=l226 lab=Q}
C {lab_pin.sym} 420 1130 2 0 {name=l227 lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=l228 lab=QB}
C {lab_pin.sym} 420 1100 2 0 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 1100 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 1070 2 0 {name=l230 lab=Q}
C {lab_pin.sym} 570 1130 2 0 {name=l231 lab=VSS}
C {lab_pin.sym} 530 1100 0 0 {name=l232 lab=R}
C {lab_pin.sym} 570 1100 2 0 {name=l233 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 900 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 870 2 0 {name=l234 lab=VIN}
C {lab_pin.sym} 820 930 2 0 {name=l235 lab=QB}
C {lab_pin.sym} 780 900 0 0 {name=l236 lab=Q}
C {lab_pin.sym} 820 900 2 0 {name=l237 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1100 0 0 {name=M22 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1070 2 0 {name=l238 lab=QB}
C {lab_pin.sym} 820 1130 2 0 {name=l239 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=l240 lab=Q}
C {lab_pin.sym} 820 1100 2 0 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 1060 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 1030 2 0 {name=l242 lab=QB}
C {lab_pin.sym} 970 1090 2 0 {name=l243 lab=SETTAIL}
C {lab_pin.sym} 930 1060 0 0 {name=l244 lab=SET}
C {lab_pin.sym} 970 1060 2 0 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 1160 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 1130 2 0 {name=l246 lab=SETTAIL}
C {lab_pin.sym} 970 1190 2 0 {name=l247 lab=VSS}
C {lab_pin.sym} 930 1160 0 0 {name=l248 lab=D}
C {lab_pin.sym} 970 1160 2 0 {name=l249 lab=VSS}
C {devices/capa.sym} 700 1300 0 0 {name=C7 value=10f}
C {lab_pin.sym} 700 1270 2 0 {name=l250 lab=Q}
C {lab_pin.sym} 700 1330 2 0 {name=l251 lab=VSS}
C {devices/capa.sym} 1100 1300 0 0 {name=C8 value=10f}
C {lab_pin.sym} 1100 1270 2 0 {name=l252 lab=QB}
C {lab_pin.sym} 1100 1330 2 0 {name=l253 lab=VSS}
C {devices/capa.sym} 1250 -450 0 0 {name=C9 value=10f}
C {lab_pin.sym} 1250 -480 2 0 {name=l254 lab=SET}
C {lab_pin.sym} 1250 -420 2 0 {name=l255 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -330 2 0 {name=l256 lab=VIN}
C {lab_pin.sym} 1520 -270 2 0 {name=l257 lab=ACTB}
C {lab_pin.sym} 1480 -300 0 0 {name=l258 lab=Q}
C {lab_pin.sym} 1520 -300 2 0 {name=l259 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 240 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 210 2 0 {name=l260 lab=STACK}
C {lab_pin.sym} 1420 270 2 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1380 240 0 0 {name=l262 lab=Q}
C {lab_pin.sym} 1420 240 2 0 {name=l263 lab=VSS}
T {M15, M16: PMOS diode into a native sink
at zero gate-source voltage, 0.2 nA to
4 nA; D sits a diode drop below VIN and
needs neither VN nor the reference} -600 1340 0 0 0.2 0.2 {}
T {M17, M18: M17 copies M15's current, and
the long M18 must carry it before R falls,
so R clears the latch below about 1.5 V;
both long so that the threshold holds
over the corners} -150 1340 0 0 0.2 0.2 {}
T {C5: lifts R with VIN in a fast
power-up, while M17 is too weak
to charge it} 0 720 0 0 0.2 0.2 {}
T {M19 to M22: latch with no static current;
M19 and M22 far weaker than M20 and M21,
so a power-up and an op with SET low both
settle with Q low; at 2:1 the op settled
between the states at ss_cold} 350 1400 0 0 0.2 0.2 {}
T {M23: clears Q while R is high,
stronger than M19 by far} 500 1500 0 0 0.2 0.2 {}
T {M24, M25: SET pulls QB low, only
once D is up, so clearing wins} 900 1400 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 -600 0 1 {name=M8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {short, so its gate adds
little coupling from VIN
to RUN} -780 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 -300 0 1 {name=M9[3:0] W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {four long devices in
series, always on, hold
the injection into VN to
0.1 uA to 0.6 uA over
the corners, so the
start overshoots little} -780 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -600 0 1 {name=M6 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copy of M3 that lifts RUN
once the core conducts} -380 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -540 -300 0 0 {name=M7 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
T {native at zero gate
drive sinks 0.07 nA to
3.4 nA over the corners,
the only static current
of the start-up} -420 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -440 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {holds RUN low while VIN
ramps, against the
coupling of M6 and M8,
not a timing element} -780 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M3 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pmos mirror at about 100
nA per square, so its
source-gate drop leaves
headroom at 2.2 V and
ss_cold} 120 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 1 {name=M2[7:0] W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {eight copies of M1, ln 8
sets the drop across the
resistor} 120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 0 {name=M4 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copy of M3, held at a
fixed drain by M5} 420 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=M5 W=40 L=4 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {20 times the density of
M4, so M4 keeps about
0.17 V across it at
every supply, and L of 4
avoids the drain current
that L of 2 adds at
ff_hot} 120 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {100 nA per square keeps
the pair in weak
inversion, and sets the
density of M10, M14 and
M18} 420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=R1[15:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {16 segments of 100 um
make 1.6 Mohm, about
47 nA in each branch
at tt} -170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=M10 W=12.9 L=4 nf=1 mult=1 ad=3.741 as=3.741 pd=26.38 ps=26.38 nrd=0.02248 nrs=0.02248 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {300 nA to the standby
ota tail, which puts its
output pole above twice
the loop crossover at
50 uA; sized against the
47 nA of M1, on
the core gate as its
tail must follow VN} 720 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=M14 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {twice M1, about 95 nA
into the copy, small so
that its switched leg
barely moves VN} 1020 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M15 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {enable in the source, so
the drain of M14 swings
little when ACT changes} 1020 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -600 0 0 {name=M16 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {dense, so its source-
gate drop leaves room
for M21 at 2.2 V} 1020 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=M21 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {density of M20, so M16
and M17 see equal drain
voltages and the copy
ignores VIN} 1040 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -600 0 0 {name=M17[9:0] W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {ten copies of M16, about
0.95 uA into the gate
line} 1320 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M20 W=100 L=4 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode at a twentieth
of the density of M17,
which then keeps a small
drop at any VIN} 1340 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M18 W=38 L=4 nf=1 mult=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 nrd=0.007632 nrs=0.007632 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode of the active gate
line at the density of
M1, narrowed to 38 so
that the outputs keep
their currents at tt} 1320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M11 W=166 L=4 nf=1 mult=1 ad=48.14 as=48.14 pd=332.58 ps=332.58 nrd=0.001747 nrs=0.001747 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4 uA to the active ota
tail, sized at tt with
the drain near 0.45 V} 1620 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M12 W=240 L=4 nf=1 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {6 uA to the follower
sink} 1920 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M13 W=320 L=4 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0.000906 nrs=0.000906 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {8 uA to the active bleed
on VOUT} 2220 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -400 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1000 -400 0 1 {name=l2 sig_type=std_logic lab=VIN}
N 920 -400 1000 -400 {}
C {lab_pin.sym} 1300 -400 0 1 {name=l3 sig_type=std_logic lab=VIN}
N 1220 -400 1300 -400 {}
C {lab_pin.sym} -140 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -200 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -520 -540 0 0 {name=l6 sig_type=std_logic lab=RUN}
C {lab_pin.sym} -920 -530 0 0 {name=l7 sig_type=std_logic lab=VJ}
C {lab_pin.sym} -1040 -330 0 0 {name=l8 sig_type=std_logic lab=VJ,VL[3:1]}
C {lab_pin.sym} -1040 -270 0 0 {name=l9 sig_type=std_logic lab=VL[3:1],VN}
C {lab_pin.sym} -1040 -300 0 0 {name=l10 sig_type=std_logic lab=VIN}
C {lab_wire.sym} -20 -550 0 0 {name=l11 sig_type=std_logic lab=VP}
C {lab_wire.sym} 320 -500 0 0 {name=l12 sig_type=std_logic lab=VC}
C {lab_wire.sym} 320 -340 0 0 {name=l13 sig_type=std_logic lab=VN}
C {lab_wire.sym} -20 -140 0 0 {name=l14 sig_type=std_logic lab=VR}
C {lab_pin.sym} -20 -60 0 0 {name=l15 sig_type=std_logic lab=VR}
C {lab_pin.sym} -300 -30 0 0 {name=l16 sig_type=std_logic lab=VR,RN[15:1]}
C {lab_pin.sym} -300 30 0 0 {name=l17 sig_type=std_logic lab=RN[15:1],VSS}
C {lab_wire.sym} 920 -100 0 0 {name=l18 sig_type=std_logic lab=VS}
C {lab_wire.sym} 920 -500 0 0 {name=l19 sig_type=std_logic lab=VE}
C {lab_wire.sym} 920 -360 0 0 {name=l20 sig_type=std_logic lab=VQ}
C {lab_wire.sym} 1220 -500 0 0 {name=l21 sig_type=std_logic lab=VD}
C {lab_wire.sym} 1220 -340 0 0 {name=l22 sig_type=std_logic lab=VA}
T {C2 to C9 are estimated wire load} -1000 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -330 0 0 {name=C2 value=20f}
C {lab_pin.sym} 500 -380 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -200 -470 0 0 {name=C3 value=5f}
C {lab_pin.sym} -200 -440 0 0 {name=l24 sig_type=std_logic lab=VIN}
C {devices/capa.sym} 60 -70 0 0 {name=C4 value=5f}
C {lab_pin.sym} 60 -40 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 -500 0 0 {name=C5 value=2f}
C {lab_pin.sym} 420 -470 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -1000 -500 0 0 {name=C6 value=2f}
C {lab_pin.sym} -1000 -470 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -750 -470 0 0 {name=C7 value=3f}
C {lab_pin.sym} -750 -440 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1650 -330 0 0 {name=C8 value=20f}
C {lab_pin.sym} 1650 -380 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1050 -310 0 0 {name=C9 value=5f}
C {lab_pin.sym} 1050 -280 0 0 {name=l30 sig_type=std_logic lab=VSS}
N -920 -630 -920 -600 {}
N -920 -720 -920 -630 {}
N -520 -630 -520 -600 {}
N -520 -720 -520 -630 {}
N 20 -630 20 -600 {}
N 20 -720 20 -630 {}
N 320 -630 320 -600 {}
N 320 -720 320 -630 {}
N 920 -630 920 -600 {}
N 920 -720 920 -630 {}
N 1220 -630 1220 -600 {}
N 1220 -720 1220 -630 {}
N -520 -300 -520 -270 {}
N -520 -270 -520 200 {}
N 320 -200 320 -170 {}
N 320 -170 320 200 {}
N 620 -200 620 -170 {}
N 620 -170 620 200 {}
N 920 0 920 30 {}
N 920 30 920 200 {}
N 1220 -200 1220 -170 {}
N 1220 -170 1220 200 {}
N 1520 -200 1520 -170 {}
N 1520 -170 1520 200 {}
N 1820 -200 1820 -170 {}
N 1820 -170 1820 200 {}
N 2120 -200 2120 -170 {}
N 2120 -170 2120 200 {}
N -140 -200 -20 -200 {}
N 920 -200 1060 -200 {}
N -560 -300 -560 200 {}
N -880 -300 -880 200 {}
N -620 -410 -620 200 {}
N -320 0 -320 200 {}
N -520 -570 -520 -540 {}
N -520 -540 -520 -500 {}
N -520 -500 -520 -330 {}
N -620 -500 -520 -500 {}
N -620 -500 -620 -470 {}
N -750 -500 -620 -500 {}
N -880 -500 -750 -500 {}
N -880 -600 -880 -500 {}
N -920 -570 -920 -530 {}
N -1040 -330 -920 -330 {}
N -1040 -270 -920 -270 {}
N -1040 -300 -920 -300 {}
N -20 -600 -20 -550 {}
N -20 -550 -20 -500 {}
N -20 -500 -20 -230 {}
N 20 -570 20 -500 {}
N -480 -600 -480 -500 {}
N -480 -500 -200 -500 {}
N -200 -500 -20 -500 {}
N 20 -500 280 -500 {}
N -20 -500 20 -500 {}
N 280 -600 280 -500 {}
N 280 -500 280 -400 {}
N 320 -570 320 -530 {}
N 320 -530 320 -500 {}
N 320 -500 320 -430 {}
N 320 -370 320 -340 {}
N 320 -340 320 -300 {}
N 320 -300 320 -260 {}
N 320 -260 320 -230 {}
N 280 -260 280 -200 {}
N 280 -260 320 -260 {}
N 20 -300 20 -200 {}
N 20 -300 320 -300 {}
N 320 -300 500 -300 {}
N 500 -300 580 -300 {}
N 580 -300 640 -300 {}
N 640 -300 700 -300 {}
N 700 -300 880 -300 {}
N 580 -300 580 -200 {}
N 880 -300 880 -200 {}
N 700 -340 700 -300 {}
N -20 -170 -20 -140 {}
N -20 -140 -20 -100 {}
N -20 -100 -20 -60 {}
N 920 -170 920 -100 {}
N 920 -100 920 -30 {}
N 840 0 880 0 {}
N 920 -570 920 -500 {}
N 920 -500 920 -430 {}
N 920 -370 920 -360 {}
N 920 -360 920 -340 {}
N 920 -340 920 -230 {}
N 880 -600 880 -400 {}
N 880 -400 880 -340 {}
N 880 -340 920 -340 {}
N 920 -340 1050 -340 {}
N 1050 -340 1180 -340 {}
N 1180 -400 1180 -340 {}
N 1180 -600 1180 -400 {}
N 1220 -570 1220 -500 {}
N 1220 -500 1220 -430 {}
N 1220 -370 1220 -340 {}
N 1220 -340 1220 -300 {}
N 1220 -300 1220 -260 {}
N 1220 -260 1220 -230 {}
N 1180 -260 1180 -200 {}
N 1180 -260 1220 -260 {}
N 1220 -300 1480 -300 {}
N 1480 -300 1650 -300 {}
N 1650 -300 1780 -300 {}
N 1780 -300 2080 -300 {}
N 1480 -300 1480 -200 {}
N 1780 -300 1780 -200 {}
N 2080 -300 2080 -200 {}
N 620 -270 620 -230 {}
N 1520 -270 1520 -230 {}
N 1820 -270 1820 -230 {}
N 2120 -270 2120 -230 {}
N -1060 -720 -920 -720 {}
N -920 -720 -520 -720 {}
N -520 -720 20 -720 {}
N 20 -720 320 -720 {}
N 320 -720 920 -720 {}
N 920 -720 1220 -720 {}
N 1220 -720 2360 -720 {}
N 2360 -720 2400 -720 {}
N 2400 -720 2520 -720 {}
N 2520 -720 2560 -720 {}
N -1060 200 -880 200 {}
N -880 200 -620 200 {}
N -620 200 -560 200 {}
N -560 200 -520 200 {}
N -520 200 -320 200 {}
N -320 200 320 200 {}
N 320 200 620 200 {}
N 620 200 920 200 {}
N 920 200 1220 200 {}
N 1220 200 1520 200 {}
N 1520 200 1820 200 {}
N 1820 200 2120 200 {}
N 2120 200 2360 200 {}
N 2360 200 2400 200 {}
N 2400 200 2520 200 {}
N 2520 200 2560 200 {}
N 2560 200 2820 200 {}
N 2820 200 2860 200 {}
N 2860 200 3120 200 {}
N 3120 200 3160 200 {}
N 3160 200 3420 200 {}
N 3420 200 3460 200 {}
N 500 -380 500 -360 {}
N -20 -100 60 -100 {}
N 320 -530 420 -530 {}
N -1000 -530 -920 -530 {}
N 1650 -380 1650 -360 {}
C {iopin.sym} -1060 -720 2 0 {name=p1 lab=VIN}
C {iopin.sym} -1060 200 2 0 {name=p2 lab=VSS}
C {iopin.sym} 620 -270 0 0 {name=p3 lab=ISB}
C {iopin.sym} 1520 -270 0 0 {name=p4 lab=IAO}
C {iopin.sym} 1820 -270 0 0 {name=p5 lab=IFS}
C {iopin.sym} 2120 -270 0 0 {name=p6 lab=IBL}
C {opin.sym} 700 -340 0 0 {name=p7 lab=VN}
C {ipin.sym} 840 0 0 0 {name=p8 lab=ACT}
T {2 pF on the master gate, so the switched
mirror outputs of the mode control and the
active copy move the reference by under 5 percent} 460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -450 0 0 {name=C10 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 -500 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 640 -500 640 -480 {}
N 640 -420 640 -300 {}
T {copy of M3, 47 nA against M23} 2160 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 -560 0 0 {name=M22 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -560 0 0 {name=l41 sig_type=std_logic lab=VP}
N 2280 -560 2320 -560 {}
N 2360 -590 2360 -720 {}
N 2360 -560 2400 -560 {}
N 2400 -560 2400 -720 {}
T {copy of M18 at 125 nA, so READY rises once
the active gate line carries about 40 percent
of its current, with room for the mismatch
of the copies} 2600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 -300 0 0 {name=M23 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l42 sig_type=std_logic lab=VA}
N 2280 -300 2320 -300 {}
N 2360 -530 2360 -430 {}
N 2360 -430 2360 -330 {}
N 2360 -270 2360 200 {}
N 2360 -300 2400 -300 {}
N 2400 -300 2400 200 {}
C {lab_wire.sym} 2420 -430 0 0 {name=l43 sig_type=std_logic lab=RDYB}
N 2360 -430 2480 -430 {}
T {READY driver, its loads are gates} 2600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -480 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -380 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2480 -480 2480 -430 {}
N 2480 -430 2480 -380 {}
N 2520 -510 2520 -720 {}
N 2520 -480 2560 -480 {}
N 2560 -480 2560 -720 {}
N 2520 -450 2520 -430 {}
N 2520 -430 2520 -410 {}
N 2520 -350 2520 200 {}
N 2520 -380 2560 -380 {}
N 2560 -380 2560 200 {}
N 2520 -430 2640 -430 {}
C {opin.sym} 2640 -430 0 0 {name=p9 lab=READY}
N -520 -460 -400 -460 {}
C {opin.sym} -400 -460 0 0 {name=p10 lab=RUN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -200 0 0 {name=M26 W=500 L=2 nf=1 mult=1 ad=145.0 as=145.0 pd=1000.58 ps=1000.58 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {about 24 uA at tt with its drain near 0.85 V,
so the limit sits near 25 mA. L of 2 rather
than 4 quarters its gate area, which the
active gate line must charge at each wake} 2920 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 -200 0 0 {name=l44 sig_type=std_logic lab=VA}
N 2740 -200 2780 -200 {}
N 2820 -200 2860 -200 {}
N 2860 -200 2860 200 {}
N 2820 -170 2820 200 {}
N 2820 -270 2820 -230 {}
C {iopin.sym} 2820 -270 0 0 {name=p11 lab=ILIM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -200 0 0 {name=M27 W=14 L=4 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.020714 nrs=0.020714 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.5 uA through the diode that
biases the sense cascode} 3220 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 -200 0 0 {name=l45 sig_type=std_logic lab=VA}
N 3040 -200 3080 -200 {}
N 3120 -200 3160 -200 {}
N 3160 -200 3160 200 {}
N 3120 -170 3120 200 {}
N 3120 -270 3120 -230 {}
C {iopin.sym} 3120 -270 0 0 {name=p12 lab=ILC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -200 0 0 {name=M28 W=3 L=4 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {0.1 uA that discharges the
hold capacitor of the limit} 3520 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 -200 0 0 {name=l46 sig_type=std_logic lab=VA}
N 3340 -200 3380 -200 {}
N 3420 -200 3460 -200 {}
N 3460 -200 3460 200 {}
N 3420 -170 3420 200 {}
N 3420 -270 3420 -230 {}
C {iopin.sym} 3420 -270 0 0 {name=p13 lab=ILP}

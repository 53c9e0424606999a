v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos mirror at about 100 nA per square, so its source-gate drop leaves headroom at 2.2 V and ss_cold} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=M3 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=VP}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VIN}
T {copy of M3, held at a fixed drain by M5} 360 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 0 {name=M4 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=VC}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=VIN}
T {20 times the density of M4, so M4 keeps about 0.17 V across it at every supply, and L of 4 avoids the drain current that L of 2 adds at ff_hot} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M5 W=40 L=4 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VC}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=VP}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=VN}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VIN}
T {copy of M3 that lifts X once the core conducts} 660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=M6 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=VP}
C {lab_pin.sym} 620 -570 0 0 {name=l15 lab=X}
C {lab_pin.sym} 620 -600 0 0 {name=l16 lab=VIN}
T {native at zero gate drive sinks 0.07 nA to 3.4 nA over the corners, the only static current of the start-up} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 -300 0 0 {name=M7 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=X}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VSS}
T {holds X low while VIN ramps, against the coupling of M6 and M8, not a timing element} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=VSS}
T {short, so its gate adds little coupling from VIN to X} 960 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -600 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 880 -600 0 0 {name=l24 lab=X}
C {lab_pin.sym} 920 -570 0 0 {name=l25 lab=VJ}
C {lab_pin.sym} 920 -600 0 0 {name=l26 lab=VIN}
T {four long devices in series, always on, hold the injection into VN to 0.1 uA to 0.6 uA over the corners, so the start overshoots little} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=M9[3:0] W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l27 lab=VJ,VL[3:1]}
C {lab_pin.sym} 880 -300 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 920 -270 0 0 {name=l29 lab=VL[3:1],VN}
C {lab_pin.sym} 920 -300 0 0 {name=l30 lab=VIN}
T {100 nA per square keeps the pair in weak inversion, and the master sets the density of every output} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l31 lab=VN}
C {lab_pin.sym} -20 0 0 0 {name=l32 lab=VN}
C {lab_pin.sym} 20 30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l34 lab=VSS}
T {eight copies of M1, ln 8 sets the drop across the resistor} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2[7:0] W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=VP}
C {lab_pin.sym} 280 0 0 0 {name=l36 lab=VN}
C {lab_pin.sym} 320 30 0 0 {name=l37 lab=VR}
C {lab_pin.sym} 320 0 0 0 {name=l38 lab=VSS}
T {16 segments of 100 um make 1.6 Mohm, about 47 nA in each branch at tt} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R1[15:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l39 lab=VR,RN[15:1]}
C {lab_pin.sym} 300 330 0 0 {name=l40 lab=RN[15:1],VSS}
C {lab_pin.sym} 280 300 0 0 {name=l41 lab=VSS}
T {100 nA to the standby ota tail, sized against the 47 nA of M1 with the drain near 0.45 V} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M10 W=4.3 L=4 nf=1 mult=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 nrd=0.0674 nrs=0.0674 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l48 lab=ISB}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=VN}
C {lab_pin.sym} 20 1030 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l51 lab=VSS}
T {4 uA to the active ota tail, sized at tt with the drain near 0.45 V} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=M11 W=166 L=4 nf=1 mult=1 ad=48.14 as=48.14 pd=332.58 ps=332.58 nrd=0.00175 nrs=0.00175 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l52 lab=IAO}
C {lab_pin.sym} 280 1000 0 0 {name=l53 lab=VN}
C {lab_pin.sym} 320 1030 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l55 lab=VSS}
T {6 uA to the follower sink} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=M12 W=240 L=4 nf=1 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00121 nrs=0.00121 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l56 lab=IFS}
C {lab_pin.sym} 580 1000 0 0 {name=l57 lab=VN}
C {lab_pin.sym} 620 1030 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l59 lab=VSS}
T {8 uA to the active bleed on VOUT} 960 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=M13 W=320 L=4 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0.000906 nrs=0.000906 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l60 lab=IBL}
C {lab_pin.sym} 880 1000 0 0 {name=l61 lab=VN}
C {lab_pin.sym} 920 1030 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l63 lab=VSS}
T {estimated wire load} 1260 -720 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -600 0 0 {name=C2 value=20f}
C {lab_pin.sym} 1200 -630 0 0 {name=l64 lab=VN}
C {lab_pin.sym} 1200 -570 0 0 {name=l65 lab=VSS}
C {devices/capa.sym} 1200 -450 0 0 {name=C3 value=5f}
C {lab_pin.sym} 1200 -480 0 0 {name=l66 lab=VP}
C {lab_pin.sym} 1200 -420 0 0 {name=l67 lab=VIN}
C {devices/capa.sym} 1200 -300 0 0 {name=C4 value=5f}
C {lab_pin.sym} 1200 -330 0 0 {name=l68 lab=VR}
C {lab_pin.sym} 1200 -270 0 0 {name=l69 lab=VSS}
C {devices/capa.sym} 1200 -150 0 0 {name=C5 value=2f}
C {lab_pin.sym} 1200 -180 0 0 {name=l70 lab=VC}
C {lab_pin.sym} 1200 -120 0 0 {name=l71 lab=VSS}
C {devices/capa.sym} 1200 0 0 0 {name=C6 value=2f}
C {lab_pin.sym} 1200 -30 0 0 {name=l72 lab=VJ}
C {lab_pin.sym} 1200 30 0 0 {name=l73 lab=VSS}
C {devices/capa.sym} 1200 150 0 0 {name=C7 value=3f}
C {lab_pin.sym} 1200 120 0 0 {name=l74 lab=X}
C {lab_pin.sym} 1200 180 0 0 {name=l75 lab=VSS}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=ISB}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=IAO}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=IFS}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=IBL}
C {opin.sym} -300 -360 0 0 {name=p7 lab=VN}

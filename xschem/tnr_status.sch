v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -600 0 1 {name=p1 lab=VIN}
N -1400 -600 -1300 -600 {lab=VIN}
C {lab_pin.sym} -1300 -600 2 0 {name=l1 lab=VIN}
C {iopin.sym} -1400 -540 0 1 {name=p2 lab=VSS}
N -1400 -540 -1300 -540 {lab=VSS}
C {lab_pin.sym} -1300 -540 2 0 {name=l2 lab=VSS}
C {iopin.sym} -1400 -480 0 1 {name=p3 lab=VOUT}
N -1400 -480 -1300 -480 {lab=VOUT}
C {lab_pin.sym} -1300 -480 2 0 {name=l3 lab=VOUT}
C {ipin.sym} -1400 -420 0 0 {name=p4 lab=TAP}
N -1400 -420 -1300 -420 {lab=TAP}
C {lab_pin.sym} -1300 -420 2 0 {name=l4 lab=TAP}
C {ipin.sym} -1400 -360 0 0 {name=p5 lab=VREF}
N -1400 -360 -1300 -360 {lab=VREF}
C {lab_pin.sym} -1300 -360 2 0 {name=l5 lab=VREF}
C {ipin.sym} -1400 -300 0 0 {name=p6 lab=VN}
N -1400 -300 -1300 -300 {lab=VN}
C {lab_pin.sym} -1300 -300 2 0 {name=l6 lab=VN}
C {ipin.sym} -1400 -240 0 0 {name=p7 lab=RUN}
N -1400 -240 -1300 -240 {lab=RUN}
C {lab_pin.sym} -1300 -240 2 0 {name=l7 lab=RUN}
C {ipin.sym} -1400 -180 0 0 {name=p8 lab=STATE}
N -1400 -180 -1300 -180 {lab=STATE}
C {lab_pin.sym} -1300 -180 2 0 {name=l8 lab=STATE}
C {ipin.sym} -1400 -120 0 0 {name=p9 lab=PRESET}
N -1400 -120 -1300 -120 {lab=PRESET}
C {lab_pin.sym} -1300 -120 2 0 {name=l9 lab=PRESET}
C {opin.sym} -1400 -60 0 0 {name=p10 lab=PGOOD}
N -1400 -60 -1300 -60 {lab=PGOOD}
C {lab_pin.sym} -1300 -60 2 0 {name=l10 lab=PGOOD}
C {opin.sym} -1400 0 0 0 {name=p11 lab=READY}
N -1400 0 -1300 0 {lab=READY}
C {lab_pin.sym} -1300 0 2 0 {name=l11 lab=READY}
C {opin.sym} -1400 60 0 0 {name=p12 lab=SET}
N -1400 60 -1300 60 {lab=SET}
C {lab_pin.sym} -1300 60 2 0 {name=l12 lab=SET}
T {comparator} -1000 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -900 0 0 0 {name=M1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -880 -30 -880 -60 {lab=DIODE}
C {lab_pin.sym} -880 -60 2 0 {name=l13 lab=DIODE}
N -880 30 -880 60 {lab=TAIL}
C {lab_pin.sym} -880 60 2 0 {name=l14 lab=TAIL}
N -920 0 -960 0 {lab=TAP}
C {lab_pin.sym} -960 0 0 0 {name=l15 lab=TAP}
N -880 0 -840 0 {lab=VSS}
C {lab_pin.sym} -840 0 2 0 {name=l16 lab=VSS}
T {TAP input, 16 um^2 for 2 mV
threshold sigma, gate load only} -790 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 0 0 0 {name=M2 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -260 -30 -260 -60 {lab=COMPARE}
C {lab_pin.sym} -260 -60 2 0 {name=l17 lab=COMPARE}
N -260 30 -260 60 {lab=TAIL}
C {lab_pin.sym} -260 60 2 0 {name=l18 lab=TAIL}
N -300 0 -340 0 {lab=VREF}
C {lab_pin.sym} -340 0 0 0 {name=l19 lab=VREF}
N -260 0 -220 0 {lab=VSS}
C {lab_pin.sym} -220 0 2 0 {name=l20 lab=VSS}
T {VREF input, equal to M1} -170 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 0 {name=M3 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 360 -30 360 -60 {lab=DIODE}
C {lab_pin.sym} 360 -60 2 0 {name=l21 lab=DIODE}
N 360 30 360 60 {lab=HYSTERESIS}
C {lab_pin.sym} 360 60 2 0 {name=l22 lab=HYSTERESIS}
N 320 0 280 0 {lab=TAP}
C {lab_pin.sym} 280 0 0 0 {name=l23 lab=TAP}
N 360 0 400 0 {lab=VSS}
C {lab_pin.sym} 400 0 2 0 {name=l24 lab=VSS}
T {W of 2.2 beside M1 while the comparator
is high, about 22 mV at TAP and
31 mV to 39 mV at VOUT} 450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 980 -30 980 -60 {lab=HYSTERESIS}
C {lab_pin.sym} 980 -60 2 0 {name=l25 lab=HYSTERESIS}
N 980 30 980 60 {lab=TAIL}
C {lab_pin.sym} 980 60 2 0 {name=l26 lab=TAIL}
N 940 0 900 0 {lab=HIGH}
C {lab_pin.sym} 900 0 0 0 {name=l27 lab=HIGH}
N 980 0 1020 0 {lab=VSS}
C {lab_pin.sym} 1020 0 2 0 {name=l28 lab=VSS}
T {switch in the source of M3, where
its gate has the whole supply} 1070 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 0 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1600 -30 1600 -60 {lab=TAIL}
C {lab_pin.sym} 1600 -60 2 0 {name=l29 lab=TAIL}
N 1600 30 1600 60 {lab=VSS}
C {lab_pin.sym} 1600 60 2 0 {name=l30 lab=VSS}
N 1560 0 1520 0 {lab=VN}
C {lab_pin.sym} 1520 0 0 0 {name=l31 lab=VN}
N 1600 0 1640 0 {lab=VSS}
C {lab_pin.sym} 1640 0 2 0 {name=l32 lab=VSS}
T {tail of 5 nA, W/L of 0.05
against the bias diode's 0.5} 1690 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M6 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2220 -30 2220 -60 {lab=VIN}
C {lab_pin.sym} 2220 -60 2 0 {name=l33 lab=VIN}
N 2220 30 2220 60 {lab=DIODE}
C {lab_pin.sym} 2220 60 2 0 {name=l34 lab=DIODE}
N 2180 0 2140 0 {lab=DIODE}
C {lab_pin.sym} 2140 0 0 0 {name=l35 lab=DIODE}
N 2220 0 2260 0 {lab=VIN}
C {lab_pin.sym} 2260 0 2 0 {name=l36 lab=VIN}
T {mirror load, 16 um^2} 2310 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 0 0 0 {name=M7 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2840 -30 2840 -60 {lab=VIN}
C {lab_pin.sym} 2840 -60 2 0 {name=l37 lab=VIN}
N 2840 30 2840 60 {lab=COMPARE}
C {lab_pin.sym} 2840 60 2 0 {name=l38 lab=COMPARE}
N 2800 0 2760 0 {lab=DIODE}
C {lab_pin.sym} 2760 0 0 0 {name=l39 lab=DIODE}
N 2840 0 2880 0 {lab=VIN}
C {lab_pin.sym} 2880 0 2 0 {name=l40 lab=VIN}
T {mirror output, equal to M6} 2930 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 0 0 0 {name=C1 m=1 value=5f}
N 3440 -30 3440 -60 {lab=TAIL}
C {lab_pin.sym} 3440 -60 2 0 {name=l41 lab=TAIL}
N 3440 30 3440 60 {lab=VSS}
C {lab_pin.sym} 3440 60 2 0 {name=l42 lab=VSS}
T {estimated wire load} 3550 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 4060 0 0 0 {name=C2 m=1 value=5f}
N 4060 -30 4060 -60 {lab=COMPARE}
C {lab_pin.sym} 4060 -60 2 0 {name=l43 lab=COMPARE}
N 4060 30 4060 60 {lab=VSS}
C {lab_pin.sym} 4060 60 2 0 {name=l44 lab=VSS}
T {estimated wire load} 4170 -40 0 0 0.2 0.2 {}
T {second stage and no-bias default} -1000 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 400 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -880 370 -880 340 {lab=VIN}
C {lab_pin.sym} -880 340 2 0 {name=l45 lab=VIN}
N -880 430 -880 460 {lab=LOW}
C {lab_pin.sym} -880 460 2 0 {name=l46 lab=LOW}
N -920 400 -960 400 {lab=COMPARE}
C {lab_pin.sym} -960 400 0 0 {name=l47 lab=COMPARE}
N -880 400 -840 400 {lab=VIN}
C {lab_pin.sym} -840 400 2 0 {name=l48 lab=VIN}
T {common source, off while
COMPARE sits at VIN} -790 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 400 0 0 {name=M9 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -260 370 -260 340 {lab=LOW}
C {lab_pin.sym} -260 340 2 0 {name=l49 lab=LOW}
N -260 430 -260 460 {lab=VSS}
C {lab_pin.sym} -260 460 2 0 {name=l50 lab=VSS}
N -300 400 -340 400 {lab=VN}
C {lab_pin.sym} -340 400 0 0 {name=l51 lab=VN}
N -260 400 -220 400 {lab=VSS}
C {lab_pin.sym} -220 400 2 0 {name=l52 lab=VSS}
T {load of 5 nA, drawn only
while the comparator is low} -170 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 400 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 360 370 360 340 {lab=VIN}
C {lab_pin.sym} 360 340 2 0 {name=l53 lab=VIN}
N 360 430 360 460 {lab=LOW}
C {lab_pin.sym} 360 460 2 0 {name=l54 lab=LOW}
N 320 400 280 400 {lab=RUN}
C {lab_pin.sym} 280 400 0 0 {name=l55 lab=RUN}
N 360 400 400 400 {lab=VIN}
C {lab_pin.sym} 400 400 2 0 {name=l56 lab=VIN}
T {holds the comparator low
until the reference runs} 450 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 400 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 980 370 980 340 {lab=VIN}
C {lab_pin.sym} 980 340 2 0 {name=l57 lab=VIN}
N 980 430 980 460 {lab=HIGH}
C {lab_pin.sym} 980 460 2 0 {name=l58 lab=HIGH}
N 940 400 900 400 {lab=LOW}
C {lab_pin.sym} 900 400 0 0 {name=l59 lab=LOW}
N 980 400 1020 400 {lab=VIN}
C {lab_pin.sym} 1020 400 2 0 {name=l60 lab=VIN}
T {minimum inverter} 1070 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 400 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1600 370 1600 340 {lab=HIGH}
C {lab_pin.sym} 1600 340 2 0 {name=l61 lab=HIGH}
N 1600 430 1600 460 {lab=VSS}
C {lab_pin.sym} 1600 460 2 0 {name=l62 lab=VSS}
N 1560 400 1520 400 {lab=LOW}
C {lab_pin.sym} 1520 400 0 0 {name=l63 lab=LOW}
N 1600 400 1640 400 {lab=VSS}
C {lab_pin.sym} 1640 400 2 0 {name=l64 lab=VSS}
T {minimum inverter} 1690 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 400 0 0 {name=C3 m=1 value=5f}
N 2200 370 2200 340 {lab=LOW}
C {lab_pin.sym} 2200 340 2 0 {name=l65 lab=LOW}
N 2200 430 2200 460 {lab=VSS}
C {lab_pin.sym} 2200 460 2 0 {name=l66 lab=VSS}
T {estimated wire load} 2310 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2820 400 0 0 {name=C4 m=1 value=5f}
N 2820 370 2820 340 {lab=HIGH}
C {lab_pin.sym} 2820 340 2 0 {name=l67 lab=HIGH}
N 2820 430 2820 460 {lab=VSS}
C {lab_pin.sym} 2820 460 2 0 {name=l68 lab=VSS}
T {estimated wire load} 2930 360 0 0 0.2 0.2 {}
T {timer} -1000 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -900 800 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -880 770 -880 740 {lab=BIAS}
C {lab_pin.sym} -880 740 2 0 {name=l69 lab=BIAS}
N -880 830 -880 860 {lab=VSS}
C {lab_pin.sym} -880 860 2 0 {name=l70 lab=VSS}
N -920 800 -960 800 {lab=VN}
C {lab_pin.sym} -960 800 0 0 {name=l71 lab=VN}
N -880 800 -840 800 {lab=VSS}
C {lab_pin.sym} -840 800 2 0 {name=l72 lab=VSS}
T {2 nA, W/L of 0.021} -790 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -280 800 0 0 {name=M14 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -260 770 -260 740 {lab=VIN}
C {lab_pin.sym} -260 740 2 0 {name=l73 lab=VIN}
N -260 830 -260 860 {lab=BIAS}
C {lab_pin.sym} -260 860 2 0 {name=l74 lab=BIAS}
N -300 800 -340 800 {lab=BIAS}
C {lab_pin.sym} -340 800 0 0 {name=l75 lab=BIAS}
N -260 800 -220 800 {lab=VIN}
C {lab_pin.sym} -220 800 2 0 {name=l76 lab=VIN}
T {PMOS diode of the timer} -170 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 800 0 0 {name=M15 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 360 770 360 740 {lab=VIN}
C {lab_pin.sym} 360 740 2 0 {name=l77 lab=VIN}
N 360 830 360 860 {lab=STACK1}
C {lab_pin.sym} 360 860 2 0 {name=l78 lab=STACK1}
N 320 800 280 800 {lab=BIAS}
C {lab_pin.sym} 280 800 0 0 {name=l79 lab=BIAS}
N 360 800 400 800 {lab=VIN}
C {lab_pin.sym} 400 800 2 0 {name=l80 lab=VIN}
T {four in series charge the
capacitor at a quarter of M13} 450 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 800 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 980 770 980 740 {lab=STACK1}
C {lab_pin.sym} 980 740 2 0 {name=l81 lab=STACK1}
N 980 830 980 860 {lab=STACK2}
C {lab_pin.sym} 980 860 2 0 {name=l82 lab=STACK2}
N 940 800 900 800 {lab=BIAS}
C {lab_pin.sym} 900 800 0 0 {name=l83 lab=BIAS}
N 980 800 1020 800 {lab=VIN}
C {lab_pin.sym} 1020 800 2 0 {name=l84 lab=VIN}
T {stack} 1070 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 800 0 0 {name=M17 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1600 770 1600 740 {lab=STACK2}
C {lab_pin.sym} 1600 740 2 0 {name=l85 lab=STACK2}
N 1600 830 1600 860 {lab=STACK3}
C {lab_pin.sym} 1600 860 2 0 {name=l86 lab=STACK3}
N 1560 800 1520 800 {lab=BIAS}
C {lab_pin.sym} 1520 800 0 0 {name=l87 lab=BIAS}
N 1600 800 1640 800 {lab=VIN}
C {lab_pin.sym} 1640 800 2 0 {name=l88 lab=VIN}
T {stack} 1690 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 800 0 0 {name=M18 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2220 770 2220 740 {lab=STACK3}
C {lab_pin.sym} 2220 740 2 0 {name=l89 lab=STACK3}
N 2220 830 2220 860 {lab=EXPIRED}
C {lab_pin.sym} 2220 860 2 0 {name=l90 lab=EXPIRED}
N 2180 800 2140 800 {lab=BIAS}
C {lab_pin.sym} 2140 800 0 0 {name=l91 lab=BIAS}
N 2220 800 2260 800 {lab=VIN}
C {lab_pin.sym} 2260 800 2 0 {name=l92 lab=VIN}
T {stack} 2310 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 800 0 0 {name=M19 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2840 770 2840 740 {lab=EXPIRED}
C {lab_pin.sym} 2840 740 2 0 {name=l93 lab=EXPIRED}
N 2840 830 2840 860 {lab=TIMER}
C {lab_pin.sym} 2840 860 2 0 {name=l94 lab=TIMER}
N 2800 800 2760 800 {lab=VREF}
C {lab_pin.sym} 2760 800 0 0 {name=l95 lab=VREF}
N 2840 800 2880 800 {lab=VSS}
C {lab_pin.sym} 2880 800 2 0 {name=l96 lab=VSS}
T {passes the charge until TIMER nears
VREF less its gate-source voltage, then
starves and lets EXPIRED rise, so the
threshold does not follow VIN and rises
where the charge current is high} 2930 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 800 0 0 {name=C5 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
N 3440 770 3440 740 {lab=TIMER}
C {lab_pin.sym} 3440 740 2 0 {name=l97 lab=TIMER}
N 3440 830 3440 860 {lab=VSS}
C {lab_pin.sym} 3440 860 2 0 {name=l98 lab=VSS}
T {3 pF, 2 ms to the
threshold at tt} 3550 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 800 0 0 {name=M20 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4080 770 4080 740 {lab=TIMER}
C {lab_pin.sym} 4080 740 2 0 {name=l99 lab=TIMER}
N 4080 830 4080 860 {lab=VSS}
C {lab_pin.sym} 4080 860 2 0 {name=l100 lab=VSS}
N 4040 800 4000 800 {lab=LOW}
C {lab_pin.sym} 4000 800 0 0 {name=l101 lab=LOW}
N 4080 800 4120 800 {lab=VSS}
C {lab_pin.sym} 4120 800 2 0 {name=l102 lab=VSS}
T {restarts the timer while
the comparator is low} 4170 760 0 0 0.2 0.2 {}
T {timer output} -1000 1030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 1200 0 0 {name=M21 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -880 1170 -880 1140 {lab=VIN}
C {lab_pin.sym} -880 1140 2 0 {name=l103 lab=VIN}
N -880 1230 -880 1260 {lab=WAITING}
C {lab_pin.sym} -880 1260 2 0 {name=l104 lab=WAITING}
N -920 1200 -960 1200 {lab=EXPIRED}
C {lab_pin.sym} -960 1200 0 0 {name=l105 lab=EXPIRED}
N -880 1200 -840 1200 {lab=VIN}
C {lab_pin.sym} -840 1200 2 0 {name=l106 lab=VIN}
T {long inverter, EXPIRED
rises over tens of us} -790 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 1200 0 0 {name=M22 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -260 1170 -260 1140 {lab=WAITING}
C {lab_pin.sym} -260 1140 2 0 {name=l107 lab=WAITING}
N -260 1230 -260 1260 {lab=VSS}
C {lab_pin.sym} -260 1260 2 0 {name=l108 lab=VSS}
N -300 1200 -340 1200 {lab=EXPIRED}
C {lab_pin.sym} -340 1200 0 0 {name=l109 lab=EXPIRED}
N -260 1200 -220 1200 {lab=VSS}
C {lab_pin.sym} -220 1200 2 0 {name=l110 lab=VSS}
T {long inverter} -170 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1200 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 360 1170 360 1140 {lab=VIN}
C {lab_pin.sym} 360 1140 2 0 {name=l111 lab=VIN}
N 360 1230 360 1260 {lab=DONE}
C {lab_pin.sym} 360 1260 2 0 {name=l112 lab=DONE}
N 320 1200 280 1200 {lab=WAITING}
C {lab_pin.sym} 280 1200 0 0 {name=l113 lab=WAITING}
N 360 1200 400 1200 {lab=VIN}
C {lab_pin.sym} 400 1200 2 0 {name=l114 lab=VIN}
T {minimum inverter} 450 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1200 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 980 1170 980 1140 {lab=DONE}
C {lab_pin.sym} 980 1140 2 0 {name=l115 lab=DONE}
N 980 1230 980 1260 {lab=VSS}
C {lab_pin.sym} 980 1260 2 0 {name=l116 lab=VSS}
N 940 1200 900 1200 {lab=WAITING}
C {lab_pin.sym} 900 1200 0 0 {name=l117 lab=WAITING}
N 980 1200 1020 1200 {lab=VSS}
C {lab_pin.sym} 1020 1200 2 0 {name=l118 lab=VSS}
T {minimum inverter} 1070 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1580 1200 0 0 {name=C6 m=1 value=5f}
N 1580 1170 1580 1140 {lab=BIAS}
C {lab_pin.sym} 1580 1140 2 0 {name=l119 lab=BIAS}
N 1580 1230 1580 1260 {lab=VSS}
C {lab_pin.sym} 1580 1260 2 0 {name=l120 lab=VSS}
T {estimated wire load} 1690 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1200 0 0 {name=C7 m=1 value=5f}
N 2200 1170 2200 1140 {lab=EXPIRED}
C {lab_pin.sym} 2200 1140 2 0 {name=l121 lab=EXPIRED}
N 2200 1230 2200 1260 {lab=VSS}
C {lab_pin.sym} 2200 1260 2 0 {name=l122 lab=VSS}
T {estimated wire load} 2310 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2820 1200 0 0 {name=C8 m=1 value=5f}
N 2820 1170 2820 1140 {lab=DONE}
C {lab_pin.sym} 2820 1140 2 0 {name=l123 lab=DONE}
N 2820 1230 2820 1260 {lab=VSS}
C {lab_pin.sym} 2820 1260 2 0 {name=l124 lab=VSS}
T {estimated wire load} 2930 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 1200 0 0 {name=C9 m=1 value=5f}
N 3440 1170 3440 1140 {lab=WAITING}
C {lab_pin.sym} 3440 1140 2 0 {name=l125 lab=WAITING}
N 3440 1230 3440 1260 {lab=VSS}
C {lab_pin.sym} 3440 1260 2 0 {name=l126 lab=VSS}
T {estimated wire load} 3550 1160 0 0 0.2 0.2 {}
T {PGOOD and SET} -1000 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 1600 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -880 1570 -880 1540 {lab=VIN}
C {lab_pin.sym} -880 1540 2 0 {name=l127 lab=VIN}
N -880 1630 -880 1660 {lab=HOLD}
C {lab_pin.sym} -880 1660 2 0 {name=l128 lab=HOLD}
N -920 1600 -960 1600 {lab=DONE}
C {lab_pin.sym} -960 1600 0 0 {name=l129 lab=DONE}
N -880 1600 -840 1600 {lab=VIN}
C {lab_pin.sym} -840 1600 2 0 {name=l130 lab=VIN}
T {NAND of DONE, HIGH and RUN} -790 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -280 1600 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -260 1570 -260 1540 {lab=VIN}
C {lab_pin.sym} -260 1540 2 0 {name=l131 lab=VIN}
N -260 1630 -260 1660 {lab=HOLD}
C {lab_pin.sym} -260 1660 2 0 {name=l132 lab=HOLD}
N -300 1600 -340 1600 {lab=HIGH}
C {lab_pin.sym} -340 1600 0 0 {name=l133 lab=HIGH}
N -260 1600 -220 1600 {lab=VIN}
C {lab_pin.sym} -220 1600 2 0 {name=l134 lab=VIN}
T {NAND} -170 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1600 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 360 1570 360 1540 {lab=VIN}
C {lab_pin.sym} 360 1540 2 0 {name=l135 lab=VIN}
N 360 1630 360 1660 {lab=HOLD}
C {lab_pin.sym} 360 1660 2 0 {name=l136 lab=HOLD}
N 320 1600 280 1600 {lab=RUN}
C {lab_pin.sym} 280 1600 0 0 {name=l137 lab=RUN}
N 360 1600 400 1600 {lab=VIN}
C {lab_pin.sym} 400 1600 2 0 {name=l138 lab=VIN}
T {NAND} 450 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1600 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 980 1570 980 1540 {lab=HOLD}
C {lab_pin.sym} 980 1540 2 0 {name=l139 lab=HOLD}
N 980 1630 980 1660 {lab=SERIES1}
C {lab_pin.sym} 980 1660 2 0 {name=l140 lab=SERIES1}
N 940 1600 900 1600 {lab=DONE}
C {lab_pin.sym} 900 1600 0 0 {name=l141 lab=DONE}
N 980 1600 1020 1600 {lab=VSS}
C {lab_pin.sym} 1020 1600 2 0 {name=l142 lab=VSS}
T {NAND} 1070 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 1600 0 0 {name=M29 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1600 1570 1600 1540 {lab=SERIES1}
C {lab_pin.sym} 1600 1540 2 0 {name=l143 lab=SERIES1}
N 1600 1630 1600 1660 {lab=SERIES2}
C {lab_pin.sym} 1600 1660 2 0 {name=l144 lab=SERIES2}
N 1560 1600 1520 1600 {lab=HIGH}
C {lab_pin.sym} 1520 1600 0 0 {name=l145 lab=HIGH}
N 1600 1600 1640 1600 {lab=VSS}
C {lab_pin.sym} 1640 1600 2 0 {name=l146 lab=VSS}
T {NAND} 1690 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1600 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2220 1570 2220 1540 {lab=SERIES2}
C {lab_pin.sym} 2220 1540 2 0 {name=l147 lab=SERIES2}
N 2220 1630 2220 1660 {lab=VSS}
C {lab_pin.sym} 2220 1660 2 0 {name=l148 lab=VSS}
N 2180 1600 2140 1600 {lab=RUN}
C {lab_pin.sym} 2140 1600 0 0 {name=l149 lab=RUN}
N 2220 1600 2260 1600 {lab=VSS}
C {lab_pin.sym} 2260 1600 2 0 {name=l150 lab=VSS}
T {NAND} 2310 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 1600 0 0 {name=M31 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2840 1570 2840 1540 {lab=VIN}
C {lab_pin.sym} 2840 1540 2 0 {name=l151 lab=VIN}
N 2840 1630 2840 1660 {lab=SET}
C {lab_pin.sym} 2840 1660 2 0 {name=l152 lab=SET}
N 2800 1600 2760 1600 {lab=HOLD}
C {lab_pin.sym} 2760 1600 0 0 {name=l153 lab=HOLD}
N 2840 1600 2880 1600 {lab=VIN}
C {lab_pin.sym} 2880 1600 2 0 {name=l154 lab=VIN}
T {SET in the VIN domain} 2930 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3440 1600 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3460 1570 3460 1540 {lab=SET}
C {lab_pin.sym} 3460 1540 2 0 {name=l155 lab=SET}
N 3460 1630 3460 1660 {lab=VSS}
C {lab_pin.sym} 3460 1660 2 0 {name=l156 lab=VSS}
N 3420 1600 3380 1600 {lab=HOLD}
C {lab_pin.sym} 3380 1600 0 0 {name=l157 lab=HOLD}
N 3460 1600 3500 1600 {lab=VSS}
C {lab_pin.sym} 3500 1600 2 0 {name=l158 lab=VSS}
T {SET in the VIN domain} 3550 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 1600 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4080 1570 4080 1540 {lab=PGOOD}
C {lab_pin.sym} 4080 1540 2 0 {name=l159 lab=PGOOD}
N 4080 1630 4080 1660 {lab=VSS}
C {lab_pin.sym} 4080 1660 2 0 {name=l160 lab=VSS}
N 4040 1600 4000 1600 {lab=HOLD}
C {lab_pin.sym} 4000 1600 0 0 {name=l161 lab=HOLD}
N 4080 1600 4120 1600 {lab=VSS}
C {lab_pin.sym} 4120 1600 2 0 {name=l162 lab=VSS}
T {holds PGOOD low while VOUT
is too low to power M37} 4170 1560 0 0 0.2 0.2 {}
T {PGOOD driver in the VOUT domain} -1000 1830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 2000 0 0 {name=M34 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -880 1970 -880 1940 {lab=VOUT}
C {lab_pin.sym} -880 1940 2 0 {name=l163 lab=VOUT}
N -880 2030 -880 2060 {lab=DRIVE}
C {lab_pin.sym} -880 2060 2 0 {name=l164 lab=DRIVE}
N -920 2000 -960 2000 {lab=SET}
C {lab_pin.sym} -960 2000 0 0 {name=l165 lab=SET}
N -880 2000 -840 2000 {lab=VOUT}
C {lab_pin.sym} -840 2000 2 0 {name=l166 lab=VOUT}
T {strong, so DRIVE stays at VOUT
with SET at a collapsed VIN} -790 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 2000 0 0 {name=M35 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -260 1970 -260 1940 {lab=DRIVE}
C {lab_pin.sym} -260 1940 2 0 {name=l167 lab=DRIVE}
N -260 2030 -260 2060 {lab=VSS}
C {lab_pin.sym} -260 2060 2 0 {name=l168 lab=VSS}
N -300 2000 -340 2000 {lab=SET}
C {lab_pin.sym} -340 2000 0 0 {name=l169 lab=SET}
N -260 2000 -220 2000 {lab=VSS}
C {lab_pin.sym} -220 2000 2 0 {name=l170 lab=VSS}
T {weak, SET reaches at least 2.2 V
when it is high} -170 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 2000 0 0 {name=M36 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 360 1970 360 1940 {lab=VOUT}
C {lab_pin.sym} 360 1940 2 0 {name=l171 lab=VOUT}
N 360 2030 360 2060 {lab=PGOOD}
C {lab_pin.sym} 360 2060 2 0 {name=l172 lab=PGOOD}
N 320 2000 280 2000 {lab=DRIVE}
C {lab_pin.sym} 280 2000 0 0 {name=l173 lab=DRIVE}
N 360 2000 400 2000 {lab=VOUT}
C {lab_pin.sym} 400 2000 2 0 {name=l174 lab=VOUT}
T {drives 1 pF} 450 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 2000 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 980 1970 980 1940 {lab=PGOOD}
C {lab_pin.sym} 980 1940 2 0 {name=l175 lab=PGOOD}
N 980 2030 980 2060 {lab=VSS}
C {lab_pin.sym} 980 2060 2 0 {name=l176 lab=VSS}
N 940 2000 900 2000 {lab=DRIVE}
C {lab_pin.sym} 900 2000 0 0 {name=l177 lab=DRIVE}
N 980 2000 1020 2000 {lab=VSS}
C {lab_pin.sym} 1020 2000 2 0 {name=l178 lab=VSS}
T {drives 1 pF} 1070 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 1580 2000 0 0 {name=C10 m=1 value=5f}
N 1580 1970 1580 1940 {lab=HOLD}
C {lab_pin.sym} 1580 1940 2 0 {name=l179 lab=HOLD}
N 1580 2030 1580 2060 {lab=VSS}
C {lab_pin.sym} 1580 2060 2 0 {name=l180 lab=VSS}
T {estimated wire load} 1690 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2000 0 0 {name=C11 m=1 value=5f}
N 2200 1970 2200 1940 {lab=DRIVE}
C {lab_pin.sym} 2200 1940 2 0 {name=l181 lab=DRIVE}
N 2200 2030 2200 2060 {lab=VSS}
C {lab_pin.sym} 2200 2060 2 0 {name=l182 lab=VSS}
T {estimated wire load} 2310 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 2820 2000 0 0 {name=C12 m=1 value=5f}
N 2820 1970 2820 1940 {lab=SERIES1}
C {lab_pin.sym} 2820 1940 2 0 {name=l183 lab=SERIES1}
N 2820 2030 2820 2060 {lab=VSS}
C {lab_pin.sym} 2820 2060 2 0 {name=l184 lab=VSS}
T {estimated wire load} 2930 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 2000 0 0 {name=C13 m=1 value=5f}
N 3440 1970 3440 1940 {lab=SERIES2}
C {lab_pin.sym} 3440 1940 2 0 {name=l185 lab=SERIES2}
N 3440 2030 3440 2060 {lab=VSS}
C {lab_pin.sym} 3440 2060 2 0 {name=l186 lab=VSS}
T {estimated wire load} 3550 1960 0 0 0.2 0.2 {}
T {READY} -1000 2230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 2400 0 0 {name=M38 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -880 2370 -880 2340 {lab=VIN}
C {lab_pin.sym} -880 2340 2 0 {name=l187 lab=VIN}
N -880 2430 -880 2460 {lab=PRESETLOW}
C {lab_pin.sym} -880 2460 2 0 {name=l188 lab=PRESETLOW}
N -920 2400 -960 2400 {lab=PRESET}
C {lab_pin.sym} -960 2400 0 0 {name=l189 lab=PRESET}
N -880 2400 -840 2400 {lab=VIN}
C {lab_pin.sym} -840 2400 2 0 {name=l190 lab=VIN}
T {strong against M39, so it
switches about 1 V below VIN,
where the preset is off} -790 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 2400 0 0 {name=M39 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -260 2370 -260 2340 {lab=PRESETLOW}
C {lab_pin.sym} -260 2340 2 0 {name=l191 lab=PRESETLOW}
N -260 2430 -260 2460 {lab=VSS}
C {lab_pin.sym} -260 2460 2 0 {name=l192 lab=VSS}
N -300 2400 -340 2400 {lab=PRESET}
C {lab_pin.sym} -340 2400 0 0 {name=l193 lab=PRESET}
N -260 2400 -220 2400 {lab=VSS}
C {lab_pin.sym} -220 2400 2 0 {name=l194 lab=VSS}
T {weak} -170 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 2400 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 360 2370 360 2340 {lab=VIN}
C {lab_pin.sym} 360 2340 2 0 {name=l195 lab=VIN}
N 360 2430 360 2460 {lab=RELEASED}
C {lab_pin.sym} 360 2460 2 0 {name=l196 lab=RELEASED}
N 320 2400 280 2400 {lab=PRESETLOW}
C {lab_pin.sym} 280 2400 0 0 {name=l197 lab=PRESETLOW}
N 360 2400 400 2400 {lab=VIN}
C {lab_pin.sym} 400 2400 2 0 {name=l198 lab=VIN}
T {inverter} 450 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 2400 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 980 2370 980 2340 {lab=RELEASED}
C {lab_pin.sym} 980 2340 2 0 {name=l199 lab=RELEASED}
N 980 2430 980 2460 {lab=VSS}
C {lab_pin.sym} 980 2460 2 0 {name=l200 lab=VSS}
N 940 2400 900 2400 {lab=PRESETLOW}
C {lab_pin.sym} 900 2400 0 0 {name=l201 lab=PRESETLOW}
N 980 2400 1020 2400 {lab=VSS}
C {lab_pin.sym} 1020 2400 2 0 {name=l202 lab=VSS}
T {inverter} 1070 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 2400 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1600 2370 1600 2340 {lab=VOUT}
C {lab_pin.sym} 1600 2340 2 0 {name=l203 lab=VOUT}
N 1600 2430 1600 2460 {lab=NOTREADY}
C {lab_pin.sym} 1600 2460 2 0 {name=l204 lab=NOTREADY}
N 1560 2400 1520 2400 {lab=STATE}
C {lab_pin.sym} 1520 2400 0 0 {name=l205 lab=STATE}
N 1600 2400 1640 2400 {lab=VOUT}
C {lab_pin.sym} 1640 2400 2 0 {name=l206 lab=VOUT}
T {NAND of STATE and RELEASED
in the VOUT domain} 1690 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2400 0 0 {name=M43 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2220 2370 2220 2340 {lab=VOUT}
C {lab_pin.sym} 2220 2340 2 0 {name=l207 lab=VOUT}
N 2220 2430 2220 2460 {lab=NOTREADY}
C {lab_pin.sym} 2220 2460 2 0 {name=l208 lab=NOTREADY}
N 2180 2400 2140 2400 {lab=RELEASED}
C {lab_pin.sym} 2140 2400 0 0 {name=l209 lab=RELEASED}
N 2220 2400 2260 2400 {lab=VOUT}
C {lab_pin.sym} 2260 2400 2 0 {name=l210 lab=VOUT}
T {NAND} 2310 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 2400 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2840 2370 2840 2340 {lab=NOTREADY}
C {lab_pin.sym} 2840 2340 2 0 {name=l211 lab=NOTREADY}
N 2840 2430 2840 2460 {lab=SERIES3}
C {lab_pin.sym} 2840 2460 2 0 {name=l212 lab=SERIES3}
N 2800 2400 2760 2400 {lab=STATE}
C {lab_pin.sym} 2760 2400 0 0 {name=l213 lab=STATE}
N 2840 2400 2880 2400 {lab=VSS}
C {lab_pin.sym} 2880 2400 2 0 {name=l214 lab=VSS}
T {NAND} 2930 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3440 2400 0 0 {name=M45 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3460 2370 3460 2340 {lab=SERIES3}
C {lab_pin.sym} 3460 2340 2 0 {name=l215 lab=SERIES3}
N 3460 2430 3460 2460 {lab=VSS}
C {lab_pin.sym} 3460 2460 2 0 {name=l216 lab=VSS}
N 3420 2400 3380 2400 {lab=RELEASED}
C {lab_pin.sym} 3380 2400 0 0 {name=l217 lab=RELEASED}
N 3460 2400 3500 2400 {lab=VSS}
C {lab_pin.sym} 3500 2400 2 0 {name=l218 lab=VSS}
T {NAND} 3550 2360 0 0 0.2 0.2 {}
T {READY driver} -1000 2630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 2800 0 0 {name=M46 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -880 2770 -880 2740 {lab=VOUT}
C {lab_pin.sym} -880 2740 2 0 {name=l219 lab=VOUT}
N -880 2830 -880 2860 {lab=READY}
C {lab_pin.sym} -880 2860 2 0 {name=l220 lab=READY}
N -920 2800 -960 2800 {lab=NOTREADY}
C {lab_pin.sym} -960 2800 0 0 {name=l221 lab=NOTREADY}
N -880 2800 -840 2800 {lab=VOUT}
C {lab_pin.sym} -840 2800 2 0 {name=l222 lab=VOUT}
T {drives 1 pF} -790 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 2800 0 0 {name=M47 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -260 2770 -260 2740 {lab=READY}
C {lab_pin.sym} -260 2740 2 0 {name=l223 lab=READY}
N -260 2830 -260 2860 {lab=VSS}
C {lab_pin.sym} -260 2860 2 0 {name=l224 lab=VSS}
N -300 2800 -340 2800 {lab=NOTREADY}
C {lab_pin.sym} -340 2800 0 0 {name=l225 lab=NOTREADY}
N -260 2800 -220 2800 {lab=VSS}
C {lab_pin.sym} -220 2800 2 0 {name=l226 lab=VSS}
T {drives 1 pF} -170 2760 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 2800 0 0 {name=C14 m=1 value=5f}
N 340 2770 340 2740 {lab=PRESETLOW}
C {lab_pin.sym} 340 2740 2 0 {name=l227 lab=PRESETLOW}
N 340 2830 340 2860 {lab=VSS}
C {lab_pin.sym} 340 2860 2 0 {name=l228 lab=VSS}
T {estimated wire load} 450 2760 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2800 0 0 {name=C15 m=1 value=5f}
N 960 2770 960 2740 {lab=RELEASED}
C {lab_pin.sym} 960 2740 2 0 {name=l229 lab=RELEASED}
N 960 2830 960 2860 {lab=VSS}
C {lab_pin.sym} 960 2860 2 0 {name=l230 lab=VSS}
T {estimated wire load} 1070 2760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1580 2800 0 0 {name=C16 m=1 value=5f}
N 1580 2770 1580 2740 {lab=NOTREADY}
C {lab_pin.sym} 1580 2740 2 0 {name=l231 lab=NOTREADY}
N 1580 2830 1580 2860 {lab=VSS}
C {lab_pin.sym} 1580 2860 2 0 {name=l232 lab=VSS}
T {estimated wire load} 1690 2760 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2800 0 0 {name=C17 m=1 value=5f}
N 2200 2770 2200 2740 {lab=SERIES3}
C {lab_pin.sym} 2200 2740 2 0 {name=l233 lab=SERIES3}
N 2200 2830 2200 2860 {lab=VSS}
C {lab_pin.sym} 2200 2860 2 0 {name=l234 lab=VSS}
T {estimated wire load} 2310 2760 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -450 0 1 {name=p1 lab=VIN}
C {iopin.sym} -700 250 0 1 {name=p2 lab=VSS}
C {ipin.sym} 560 -150 0 1 {name=p3 lab=VREF}
C {ipin.sym} -700 -150 0 0 {name=p4 lab=FB}
C {opin.sym} 620 -250 0 0 {name=p5 lab=OAS}
C {iopin.sym} 40 160 0 0 {name=p6 lab=IAO}
C {ipin.sym} -700 60 0 0 {name=p7 lab=ACT}
C {ipin.sym} 1160 -200 0 1 {name=p8 lab=READY}
T {input pair, 8 fingers of 12.5/0.9 a side (90 um^2) for about
0.9 mV of pair offset sigma, weak inversion for the most gm from
2 uA; L of 0.9 rather than 1 keeps the pair's gds up, so the longer
loads raise the OTA gain only from 42 to 44 dB; W no more than
100 a side, since a pair of W 200 let OAS fall at the wake} -650 -120 0 0 0.2 0.2 {}
T {FB on the diode side, so FB above VREF raises
OAS and turns the pass device off} -650 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -150 0 0 {name=M1 W=100 L=0.9 nf=1 mult=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 1 {name=M2 W=100 L=0.9 nf=1 mult=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -700 -150 -320 -150 {lab=FB}
N 560 -150 320 -150 {lab=VREF}
N -280 -150 -160 -150 {lab=VSS}
N 280 -150 160 -150 {lab=VSS}
N -160 -150 -160 -100 {lab=VSS}
N 160 -150 160 -100 {lab=VSS}
N 160 -100 160 60 {lab=VSS}
N -160 -100 -160 250 {lab=VSS}
N 160 60 160 250 {lab=VSS}
T {mirror load in units of 8/5.4, M3 302 um^2, M4 389 um^2:
the load's share of the input offset falls with its L, to about
0.7 mV sigma; W of 8 keeps the saturation voltage near 0.10 V
(0.12 V at ff_hot) so OAS can rise to 0.2 V below VIN at no
load with the OTA still in gain} -660 -580 0 0 0.2 0.2 {}
T {L of 5.4 um with the pair at 0.9 um sets the OTA gain near 44 dB, so the active
loop keeps 79 deg or more of phase margin at 10 mA with this cell extracted (crossover near 90 kHz)} -660 -660 0 0 0.2 0.2 {}
T {M4 is 9/7 of M3 (72/56), a designed offset of about -9 mV at FB
that holds the light-load active level near 12 mV below the
standby level over the corners} 120 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 -350 0 1 {name=M3 W=56 L=5.4 nf=1 mult=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -350 0 0 {name=M4 W=72 L=5.4 nf=1 mult=1 ad=20.88 as=20.88 pd=144.6 ps=144.6 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -280 -380 -280 -450 {lab=VIN}
N 280 -380 280 -450 {lab=VIN}
N -280 -350 -400 -350 {lab=VIN}
N -400 -350 -400 -450 {lab=VIN}
N 280 -350 400 -350 {lab=VIN}
N 400 -350 400 -450 {lab=VIN}
N -240 -350 -200 -350 {lab=MIR}
N -200 -350 240 -350 {lab=MIR}
N -200 -350 -200 -250 {lab=MIR}
N -280 -250 -200 -250 {lab=MIR}
N -200 -250 -100 -250 {lab=MIR}
N -280 -320 -280 -250 {lab=MIR}
N -280 -250 -280 -180 {lab=MIR}
N 280 -320 280 -250 {lab=OAS}
N 280 -250 280 -180 {lab=OAS}
N 100 -250 280 -250 {lab=OAS}
N 280 -250 560 -250 {lab=OAS}
N 560 -250 620 -250 {lab=OAS}
N -700 -450 -400 -450 {lab=VIN}
N -400 -450 -280 -450 {lab=VIN}
N -280 -450 280 -450 {lab=VIN}
N 280 -450 400 -450 {lab=VIN}
N 400 -450 540 -450 {lab=VIN}
N 540 -450 560 -450 {lab=VIN}
N 560 -450 860 -450 {lab=VIN}
C {lab_wire.sym} -100 -250 0 0 {name=l1 lab=MIR}
N -280 -120 -280 -60 {lab=TAIL}
N 280 -120 280 -60 {lab=TAIL}
N -280 -60 0 -60 {lab=TAIL}
N 0 -60 240 -60 {lab=TAIL}
N 240 -60 280 -60 {lab=TAIL}
N 0 -60 0 30 {lab=TAIL}
C {lab_wire.sym} 0 -60 0 0 {name=l2 lab=TAIL}
T {tail enable, series with the bias sink} -650 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 60 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -700 60 -40 60 {lab=ACT}
N 0 90 0 160 {lab=IAO}
N 0 160 40 160 {lab=IAO}
N 0 60 160 60 {lab=VSS}
N -700 250 -160 250 {lab=VSS}
N -160 250 160 250 {lab=VSS}
N 160 250 240 250 {lab=VSS}
N 240 250 720 250 {lab=VSS}
N 720 250 860 250 {lab=VSS}
T {output preset, holds OAS at VIN in standby and
through the wake, small so it adds little to OAS} 480 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -350 0 1 {name=M6 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 560 -380 560 -450 {lab=VIN}
N 560 -350 540 -350 {lab=VIN}
N 540 -350 540 -450 {lab=VIN}
N 560 -320 560 -250 {lab=OAS}
N 600 -350 700 -350 {lab=PRESET}
N 700 -350 700 -200 {lab=PRESET}
N 700 -200 720 -200 {lab=PRESET}
N 720 -200 900 -200 {lab=PRESET}
C {lab_wire.sym} 830 -200 0 0 {name=l3 lab=PRESET}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -150 0 0 {name=C4 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.45 pF with the
transmission resistor} 600 -60 0 0 0.2 0.2 {}
N 720 -200 720 -180 {lab=PRESET}
N 720 -120 720 250 {lab=VSS}
T {preset release, READY rises once the active bias
line carries its current, and two long devices on
each side with C4 hold OAS at VIN about 1 us more,
so the mirror settles before OAS is free} 880 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -390 0 1 {name=M7 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -290 0 1 {name=M8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 900 -360 900 -320 {lab=DELAY}
C {lab_wire.sym} 900 -340 0 0 {name=l5 lab=DELAY}
N 900 -260 900 -200 {lab=PRESET}
N 900 -390 860 -390 {lab=VIN}
N 860 -390 860 -450 {lab=VIN}
N 900 -290 860 -290 {lab=VIN}
N 860 -290 860 -390 {lab=VIN}
N 940 -390 980 -390 {lab=VSS}
C {lab_pin.sym} 980 -390 0 1 {name=l6 lab=VSS}
N 940 -290 980 -290 {lab=VSS}
C {lab_pin.sym} 980 -290 0 1 {name=l7 lab=VSS}
N 900 -420 900 -440 {lab=READY}
N 900 -440 1100 -440 {lab=READY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -130 0 1 {name=M9 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -30 0 1 {name=M10 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 900 -200 900 -160 {lab=PRESET}
N 900 -100 900 -60 {lab=DELAYN}
C {lab_wire.sym} 900 -80 0 0 {name=l8 lab=DELAYN}
N 900 -130 860 -130 {lab=VSS}
N 860 -130 860 -30 {lab=VSS}
N 900 -30 860 -30 {lab=VSS}
N 860 -30 860 250 {lab=VSS}
N 940 -130 980 -130 {lab=VIN}
C {lab_pin.sym} 980 -130 0 1 {name=l9 lab=VIN}
N 940 -30 980 -30 {lab=VIN}
C {lab_pin.sym} 980 -30 0 1 {name=l10 lab=VIN}
N 900 0 900 20 {lab=READY}
N 900 20 1100 20 {lab=READY}
N 1100 20 1100 -200 {lab=READY}
N 1100 -200 1100 -440 {lab=READY}
N 1100 -200 1160 -200 {lab=READY}
N 700 -350 700 -400 {lab=PRESET}
C {opin.sym} 700 -400 0 0 {name=p9 lab=PRESET}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, 50 um^2 each for 1.2 mV threshold sigma, weak inversion for the most gm from 2 uA} -300 100 0 0 0.2 0.2 {}
T {FB on the diode side, so FB above VREF raises OAS and turns the pass device off} -300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 60 0 0 {name=M1 W=50 L=1 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 30 0 0 {name=l1 lab=MIR}
C {lab_pin.sym} -120 60 0 0 {name=l2 lab=FB}
C {lab_pin.sym} -80 90 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=M2 W=50 L=1 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=OAS}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 120 90 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 60 0 0 {name=l8 lab=VSS}
T {mirror load, M3 50 um^2, saturation voltage near 0.09 V so OAS can rise to 0.2 V below VIN at no load with the OTA still in gain} -300 -160 0 0 0.2 0.2 {}
T {M4 is 36/28 of M3, a designed offset of about -9 mV at FB that puts the light-load active level near 12 mV below the standby level over the corners} -300 -190 0 0 0.2 0.2 {}
T {L of 1.8 um sets the OTA gain near 42 dB, so the crossover stays near 110 kHz with the OAS pole above four times it, and keeps off the 2 um model bin edge where impact ionisation jumps} -300 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -60 0 0 {name=M3 W=28 L=1.8 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -90 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} -120 -60 0 0 {name=l10 lab=MIR}
C {lab_pin.sym} -80 -30 0 0 {name=l11 lab=MIR}
C {lab_pin.sym} -80 -60 0 0 {name=l12 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -60 0 0 {name=M4 W=36 L=1.8 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 80 -60 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 120 -30 0 0 {name=l15 lab=OAS}
C {lab_pin.sym} 120 -60 0 0 {name=l16 lab=VIN}
T {tail enable, series with the bias sink so the bias gate stays charged in standby} -300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ACT}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=IAO}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {output preset, holds OAS at VIN in standby, small so it adds little to OAS} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=PRESET}
C {lab_pin.sym} 320 -170 0 0 {name=l23 lab=OAS}
C {lab_pin.sym} 320 -200 0 0 {name=l24 lab=VIN}
T {preset release delay, a two-device transmission resistor and 0.45 pF hold OAS at VIN for about 1 us after ACT rises, so the mirror settles before OAS is free} 600 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M7[1:0] W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l40 lab=ACT,DELAY}
C {lab_pin.sym} 580 -200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 620 -170 0 0 {name=l42 lab=DELAY,PRESET}
C {lab_pin.sym} 620 -200 0 0 {name=l43 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C4 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l44 lab=PRESET}
C {lab_pin.sym} 700 -170 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=M8[1:0] W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l46 lab=ACT,DELAYN}
C {lab_pin.sym} 780 -200 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 820 -170 0 0 {name=l48 lab=DELAYN,PRESET}
C {lab_pin.sym} 820 -200 0 0 {name=l49 lab=VSS}
T {estimated wire load} 300 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 0 0 0 {name=C1 value=5f}
C {lab_pin.sym} 300 -30 0 0 {name=l25 lab=MIR}
C {lab_pin.sym} 300 30 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 400 0 0 0 {name=C2 value=5f}
C {lab_pin.sym} 400 -30 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 400 30 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 500 0 0 0 {name=C3 value=5f}
C {lab_pin.sym} 500 -30 0 0 {name=l29 lab=OAS}
C {lab_pin.sym} 500 30 0 0 {name=l30 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=FB}
C {opin.sym} -400 -80 0 0 {name=p5 lab=OAS}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=IAO}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=ACT}

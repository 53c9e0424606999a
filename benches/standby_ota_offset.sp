standby OTA input-referred offset, output held at its operating point

* supply, reference and enable
vsupply supply 0 {vdd}
rsupply supply vin 0.2
ractb vin actb 1k
vreference reference 0 {vref}
rreference reference vref 10k

* bias stand-in, the 47 nA branch of tnr_bias into a copy of its standby tail mirror
ibranch vin gate 47n
xmaster gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsink sink gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=12.9 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38 nrd=0.02248 nrs=0.02248 sa=0 sb=0 sd=0
vtail isb sink 0

xdut vin 0 vref fb pgs isb actb tnr_standby_ota

* copy of the standby pass device as the load on PGS
xpass out pgs vin vin sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vout out 0 1.8

* ideal servo on FB that holds PGS 1.1 V below VIN
* bounded to 50 mV about VREF, since an unbounded one let one operating point run away
bservo fb 0 v = v(vref) + 0.05*tanh(200*(v(vin) - 1.1 - v(pgs)))

.control
set num_threads=1
op
let tail_na = 1e9*i(vtail)
let pgs_drop_v = v(vin) - v(pgs)
let offset_mv = 1000*(v(fb) - v(vref))
print tail_na pgs_drop_v
if tail_na < 150 or tail_na > 600
  echo "Error: the tail current is $&tail_na nA, not near 300 nA"
end
if abs(pgs_drop_v - 1.1) > 0.005
  echo "Error: the servo did not hold PGS at its operating point"
end
print offset_mv
.endc
.end

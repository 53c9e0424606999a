current limit output into OAS at twice its trip

* supply, enable and the output in a 0.5 ohm short
vsupply supply 0 {vdd}
rsupply supply vin 0.2
ractb actb 0 1k
vout vout 0 15m

* bias stand-in, the active branch of tnr_bias into copies of its mirror diode and its limit sinks
ibranch vin gate {branch_ua*1u}
xmaster gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 nrd=0.007632 nrs=0.007632 sa=0 sb=0 sd=0
xilim ilim gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=500 nf=1 ad=145.0 as=145.0 pd=1000.58 ps=1000.58 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0
xilc ilc gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.020714 nrs=0.020714 sa=0 sb=0 sd=0
xilp ilp gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0

* copies of the two limit sinks with their drains held, to read the trip
xilim_copy ilim_held gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=500 nf=1 ad=145.0 as=145.0 pd=1000.58 ps=1000.58 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0
xilp_copy ilp_held gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0
vilim_held ilim_held 0 0.8
vilp_held ilp_held 0 1.0

* sense drain current, and OAS held at its level in a short
isense vin sns dc 0
voas oas 0 {oas_short_v}

xdut vin 0 vout sns oas ilim ilc ilp actb tnr_limit

.control
set num_threads=1
* trip, the sense current above which the excess mirrored by a tenth outruns the hold node's sink
op
let copy_ua = -1e6*i(vilim_held)
let hold_sink_ua = -1e6*i(vilp_held)
let trip_ua = copy_ua + 10*hold_sink_ua
print copy_ua hold_sink_ua trip_ua
if copy_ua < 5
  echo "Error: the limit copy is $&copy_ua uA"
end
let sense_ua = 2*trip_ua
let drive = 2e-6*trip_ua
print sense_ua
alter isense dc = drive
op
let hold_v = v(ilp)
let output_ua = 1e6*i(voas)
print hold_v output_ua
.endc
.end

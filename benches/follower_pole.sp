active follower pole with the pass gate as its load

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vin 0.2
ract vin act 1k

* bias stand-in, the active branch of tnr_bias into copies of its mirror diode and its follower and bleed sinks
ibranch vin gate {branch_ua*1u}
xmaster gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 nrd=0.007632 nrs=0.007632 sa=0 sb=0 sd=0
xsink ifs gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=240 nf=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0
xbleed ibl gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=320 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0.000906 nrs=0.000906 sa=0 sb=0 sd=0

voas oas 0 dc 0 ac 1
xdut vin 0 oas pga vout ifs ibl act tnr_follower

* copy of the active pass device as the load on PGA, its drain held at 1.8 V
xpass drain pga vin vin sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1500 nf=30 ad=435 as=435 pd=1517.4 ps=1617.4 nrd=0.000193 nrs=0.000193 sa=0 sb=0 sd=0
vdrain drain vout 0
vout vout 0 1.8

.control
set num_threads=1
* OAS level that sets the pass device at 100 uA
dc voas 0 4.5 2m
meas dc oas_v find v(oas) when i(vdrain)=100u
if oas_v < 0.5
  echo "Error: no OAS level gives the pass device 100 uA"
end
let level = oas_v
alter voas dc = level
op
let pass_ua = 1e6*i(vdrain)
let pga_drop_v = v(vin) - v(pga)
print pga_drop_v pass_ua
if abs(pass_ua - 100) > 2
  echo "Error: the pass device is at $&pass_ua uA, not 100 uA"
end
ac dec 40 1k 1g
let gain = mag(v(pga))
meas ac low_gain find gain at=1k
let corner_gain = low_gain/sqrt(2)
meas ac pole_hz when gain=corner_gain fall=1
let pole_mhz = pole_hz/1e6
print low_gain pole_mhz
.endc
.end

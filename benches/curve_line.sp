line regulation, a staircase of the supply from 2.2 V to 4.0 V in standby at 0.1 uA or in active mode at 10 mA
.param code=16 state=0

* board, with the supply in steps of 0.1 V with edges 1 us long
vsupply supply 0 pwl(0 2.2 {hold} 2.2 {hold + 1u} 2.3 {2*hold} 2.3 {2*hold + 1u} 2.4 {3*hold} 2.4
+ {3*hold + 1u} 2.5 {4*hold} 2.5 {4*hold + 1u} 2.6 {5*hold} 2.6 {5*hold + 1u} 2.7 {6*hold} 2.7
+ {6*hold + 1u} 2.8 {7*hold} 2.8 {7*hold + 1u} 2.9 {8*hold} 2.9 {8*hold + 1u} 3.0 {9*hold} 3.0
+ {9*hold + 1u} 3.1 {10*hold} 3.1 {10*hold + 1u} 3.2 {11*hold} 3.2 {11*hold + 1u} 3.3 {12*hold} 3.3
+ {12*hold + 1u} 3.4 {13*hold} 3.4 {13*hold + 1u} 3.5 {14*hold} 3.5 {14*hold + 1u} 3.6 {15*hold} 3.6
+ {15*hold + 1u} 3.7 {16*hold} 3.7 {16*hold + 1u} 3.8 {17*hold} 3.8 {17*hold + 1u} 3.9 {18*hold} 3.9
+ {18*hold + 1u} 4.0)
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 {state}
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0

* each step holds longer in standby, whose loop is slow at 0.1 uA
.param active = {state > 0.9 ? 1 : 0}
.param hold = {active ? 150u : 20m}
iload vout 0 {active ? 10m : 0.1u}

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* latch set, as after a power-up
* At 10 mA in active mode the circuit has a second operating point with the latch
* cleared and VOUT pulled low, so the transient starts with the latch held set,
* released at time 0.
.ic v(xdut.xmode.qb)=0

.csparam mode = {active}
.csparam hold = {hold}
.save v(vout) v(vin) v(supply) v(xdut.act) v(xdut.xbias.vr) i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let levels = 2.2 + 0.1*vector(19)
let ends = hold*(1 + vector(19))
let stop = ends[18]
let largest_step = hold/50

op
.include operating_point_check.control
tran $&largest_step $&stop 0 $&largest_step
let profile = v(supply)
.include staircase.control
let line_mv_per_v = 1000*(vout_v[count - 1] - vout_v[0])/(vin_v[count - 1] - vin_v[0])
print line_mv_per_v

* a plot of its own, whose scale is the supply at the pin
set staircase = $curplot
setplot new
let vin_v = {$staircase}.vin_v
let vout_v = {$staircase}.vout_v
let cap_na = {$staircase}.cap_na
let drift_uv = {$staircase}.drift_uv
setscale vin_v
wrdata line.txt vout_v cap_na drift_uv
.endc
.end

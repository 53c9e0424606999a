output against the trim code, codes 0 to 31 in turn in standby at 5 uA, the load of the trim procedure
.param hold=2m

* board, with the trim pins counting up one code a step
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 0
rstate state_drive state 1k
vtrim0 trim0_drive 0 pulse(0 1.8 {hold - 5n} 10n 10n {hold - 10n} {2*hold})
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 pulse(0 1.8 {2*hold - 5n} 10n 10n {2*hold - 10n} {4*hold})
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 pulse(0 1.8 {4*hold - 5n} 10n 10n {4*hold - 10n} {8*hold})
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 pulse(0 1.8 {8*hold - 5n} 10n 10n {8*hold - 10n} {16*hold})
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 pulse(0 1.8 {16*hold - 5n} 10n 10n {16*hold - 10n} {32*hold})
rtrim4 trim4_drive trim4 1k
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 5u

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.csparam hold = {hold}
.save v(vout) v(vin) v(xdut.act) v(xdut.xbias.vr) i(vsense)
+ v(trim0_drive) v(trim1_drive) v(trim2_drive) v(trim3_drive) v(trim4_drive)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let mode = 0
let levels = vector(32)
let ends = hold*(1 + vector(32))
let stop = ends[31]
let largest_step = hold/100

op
.include operating_point_check.control
tran $&largest_step $&stop 0 $&largest_step
let profile = (v(trim0_drive) + 2*v(trim1_drive) + 4*v(trim2_drive) + 8*v(trim3_drive) + 16*v(trim4_drive))/1.8
.include staircase.control
let trim_step_mv = 1000*(vout_v[31] - vout_v[0])/31
let code16_mv = 1000*(vout_v[16] - 1.8)
print trim_step_mv code16_mv

* a plot of its own, whose scale is the code
set staircase = $curplot
setplot new
let code = {$staircase}.level_x
let vout_v = {$staircase}.vout_v
let cap_na = {$staircase}.cap_na
let drift_uv = {$staircase}.drift_uv
setscale code
wrdata trim.txt vout_v cap_na drift_uv
.endc
.end

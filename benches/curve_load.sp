load regulation, a staircase of loads in standby (0.1 uA to 50 uA) or in active mode (0 to 10 mA)
.param code=16 state=0

* board
vsupply supply 0 {vdd}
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

* load staircases, one volt for one ampere, with edges 1 us long, held
* longer at light load where the loops are slow
vstandby_profile standby_profile 0 pwl(0 0.1u 10m 0.1u 10.001m 0.2u 20m 0.2u 20.001m 0.5u 30m 0.5u
+ 30.001m 1u 35m 1u 35.001m 2u 40m 2u 40.001m 5u 45m 5u 45.001m 10u 50m 10u 50.001m 20u 55m 20u
+ 55.001m 50u)
vactive_profile active_profile 0 pwl(0 0 0.5m 0 0.501m 0.1m 1.5m 0.1m 1.501m 0.5m 2m 0.5m 2.001m 1m
+ 2.1m 1m 2.101m 2m 2.2m 2m 2.201m 3m 2.3m 3m 2.301m 4m 2.4m 4m 2.401m 5m 2.5m 5m 2.501m 6m 2.6m 6m
+ 2.601m 7m 2.7m 7m 2.701m 8m 2.8m 8m 2.801m 9m 2.9m 9m 2.901m 10m)
.param active = {state > 0.9 ? 1 : 0}
.param standby = {1 - active}
bload vout 0 i = {active}*v(active_profile) + {standby}*v(standby_profile)

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* latch set, as after a power-up
* With STATE high the circuit has a second operating point with the latch
* cleared and VOUT low, so the transient starts with the latch held set,
* released at time 0.
.ic v(xdut.xmode.qb)=0

.csparam mode = {active}
.save v(vout) v(vin) v(xdut.act) v(xdut.xbias.vr) i(vsense) v(standby_profile) v(active_profile)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the staircase of each mode, with the time at which each step ends
if mode > 0.5
  compose levels values 0 0.1m 0.5m 1m 2m 3m 4m 5m 6m 7m 8m 9m 10m
  compose ends values 0.5m 1.5m 2m 2.1m 2.2m 2.3m 2.4m 2.5m 2.6m 2.7m 2.8m 2.9m 3m
  let largest_step = 2u
else
  compose levels values 0.1u 0.2u 0.5u 1u 2u 5u 10u 20u 50u
  compose ends values 10m 20m 30m 35m 40m 45m 50m 55m 60m
  let largest_step = 20u
end
let stop = ends[length(ends) - 1]

op
.include operating_point_check.control
tran $&largest_step $&stop 0 $&largest_step
let profile = mode*v(active_profile) + (1 - mode)*v(standby_profile)
.include staircase.control
let light_v = vout_v[0]
let full_v = vout_v[count - 1]
print light_v full_v
if mode > 0.5
  let active_mv_per_ma = 1000*(light_v - full_v)/10
  print active_mv_per_ma
else
  let standby_mv_per_decade = 1000*(light_v - full_v)/log10(500)
  print standby_mv_per_decade
end

* a plot of its own, whose scale is the load
set staircase = $curplot
setplot new
let load_a = {$staircase}.level_x
let vout_v = {$staircase}.vout_v
let cap_na = {$staircase}.cap_na
let drift_uv = {$staircase}.drift_uv
setscale load_a
wrdata load.txt vout_v cap_na drift_uv
.endc
.end

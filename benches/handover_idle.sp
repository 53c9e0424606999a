handover after a long unloaded active period
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pwl(0 1.8 100u 1.8 100.01u 0 50.1m 0 50.10001m 1.8)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 pwl(0 0 50.12m 0 50.121m 10m)

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* The active level is held for 100 ms of idle before this, which the operating point stands for.
.control
op
.include operating_point_check.control
tran 10n 50.2m 0 20u
meas tran cap_a avg i(vsense) from=10u to=100u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control
meas tran before find v(vout) at=50.119m
meas tran lowest min v(vout) from=50.12m to=50.2m
let drop_mv = 1000*(before - lowest)
print before drop_mv
.endc
.end

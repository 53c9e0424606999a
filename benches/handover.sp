handover from standby to a full active load
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pulse(0 1.8 10u 10n 10n 1 2)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 pwl(0 0.1u 30u 0.1u 31u 10m)

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.control
op
.include operating_point_check.control
tran 10n 130u 0 20n
set wr_singlescale
set wr_vecnames
wrdata handover.txt v(state) v(vout)
meas tran cap_a avg i(vsense) from=1u to=10u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control
meas tran before find v(vout) at=29.9u
meas tran lowest min v(vout) from=30u to=130u
let drop_mv = 1000*(before - lowest)
meas tran pgood_lowest_v min v(pgood) from=0 to=130u
print drop_mv pgood_lowest_v
.endc
.end

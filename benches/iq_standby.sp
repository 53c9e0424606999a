standby quiescent current
.param iload=0 code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 0
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.control
op
.include operating_point_check.control
tran 20u 4m 0 20u
meas tran iq_a avg i(vsupply) from=2m to=4m
meas tran cap_a avg i(vsense) from=2m to=4m
meas tran vout_v avg v(vout) from=2m to=4m
let iq_ua = -iq_a*1e6
let cap_current_na = cap_a*1e9
print iq_ua cap_current_na vout_v
.include settled_check.control
.endc
.end

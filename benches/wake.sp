wake at light load and return to standby after a short and a long active period
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pwl(0 0 10u 0 10.01u 1.8 30u 1.8 30.01u 0 110m 0 110.00001m 1.8 140m 1.8 140.00001m 0)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 0.1u

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* STATE rises at 10 us and falls 20 us later, then rises again at 110 ms and falls after 30 ms
.control
op
.include operating_point_check.control
tran 20n 240m 0 20u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(state) v(vout)
meas tran cap_a avg i(vsense) from=1u to=10u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control
.include wake_measure.control
.endc
.end

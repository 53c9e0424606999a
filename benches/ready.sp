READY edges, and the handover with the load stepped when READY rises
.param code=16 state_width=50u step_at=1

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pulse(0 1.8 10u 10n 10n {state_width} 1)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 pwl(0 0.1u {step_at} 0.1u {step_at + 1u} 10m)

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.save v(state) v(vout) v(ready) v(pgood) v(xdut.xbias.vr) i(vsense)

* STATE high for 50 us at light load, for the edges of READY
.control
op
.include operating_point_check.control
tran 10n 80u 0 20n
meas tran cap_a avg i(vsense) from=1u to=10u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control
meas tran state_rise_s when v(state)=0.9 rise=1
meas tran ready_rise_s when v(ready)=0.9 rise=1
meas tran state_fall_s when v(state)=0.9 fall=1
meas tran ready_fall_s when v(ready)=0.9 fall=1
let delay_us = 1e6*(ready_rise_s - state_rise_s)
let fall_us = 1e6*(ready_fall_s - state_fall_s)
print delay_us fall_us
set ready_at = "$&ready_rise_s"

* STATE stays high, and the load steps when READY rises
alterparam state_width = 1
alterparam step_at = $ready_at
reset
op
.include operating_point_check.control
tran 10n 130u 0 20n
meas tran step_ready_s when v(ready)=0.9 rise=1
meas tran before find v(vout) at=$ready_at
meas tran lowest min v(vout) from=$ready_at to=130u
let step_offset_us = 1e6*(step_ready_s - $ready_at)
let drop_mv = 1000*(before - lowest)
print step_offset_us drop_mv
.endc
.end

PGOOD thresholds and delay on a slow ramp of VOUT in standby
.param code=16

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
resr esr 0 0.1

* VOUT forced at 10 mV/ms, up from 1.62 V, held 4 ms at 1.76 V and down again
vforce force 0 pwl(0 1.62 1m 1.62 15m 1.76 19m 1.76 33m 1.62 35m 1.62)
rforce force vout 10

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.csparam half = {vdd/2}
.save v(vout) v(pgood) v(xdut.xstatus.high) v(xdut.xbias.vr)

.control
* the regulator's own level, with the forcing source lifted off
alter rforce = 1e12
op
.include operating_point_check.control
let level_v = v(vout)
print level_v
set level = "$&level_v"
alter rforce = 10

op
.include operating_point_check.control
tran 10u 35m 0 10u
meas tran rise_s when v(xdut.xstatus.high)=half rise=1
meas tran fall_s when v(xdut.xstatus.high)=half fall=1
meas tran rise_v find v(vout) when v(xdut.xstatus.high)=half rise=1
meas tran fall_v find v(vout) when v(xdut.xstatus.high)=half fall=1
meas tran pgood_rise_s when v(pgood)=0.9 rise=1
meas tran pgood_fall_s when v(pgood)=0.9 fall=1
let rise_percent = 100*rise_v/$level
let hysteresis_mv = 1000*(rise_v - fall_v)
let delay_ms = 1000*(pgood_rise_s - rise_s)
let pgood_fall_us = 1e6*(pgood_fall_s - fall_s)
print rise_percent hysteresis_mv delay_ms pgood_fall_us
.endc
.end

STATE thresholds and pull-down of the whole regulator
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pwl(0 0 10m 1.8 12m 1.8 22m 0)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
bload vout 0 i = 0.1u * min(max(v(vout)/0.1, 0), 1)

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.csparam supply = {vdd}
.save v(state) v(xdut.act) v(xdut.actb) v(xdut.xbias.vr) i(vstate)

.control
op
.include operating_point_check.control
tran 1u 22m 0 2u
let half = supply/2
meas tran rising_threshold_v find v(state) when v(xdut.act)=half rise=1
meas tran falling_threshold_v find v(state) when v(xdut.act)=half fall=1
let hysteresis_mv = 1000*(rising_threshold_v - falling_threshold_v)
* STATE held at 1.8 V from 10 ms to 12 ms, the active level of a logic driver
meas tran pulldown_a avg i(vstate) from=11m to=12m
let pulldown_na = -1e9*pulldown_a
meas tran act_high min v(xdut.act) from=10.5m to=12m
meas tran actb_low max v(xdut.actb) from=10.5m to=12m
meas tran act_low max v(xdut.act) from=21m to=22m
meas tran actb_high min v(xdut.actb) from=21m to=22m
if act_high < supply - 0.01 | actb_low > 0.01 | act_low > 0.01 | actb_high < supply - 0.01
  echo "Error: ACT and ACTB do not reach the rails"
end
print rising_threshold_v falling_threshold_v hysteresis_mv pulldown_na
.endc
.end

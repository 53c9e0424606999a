power-up and a full mode cycle
.param code=16

* board
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pwl(0 0 14m 0 14.00001m 1.8 15.5m 1.8 15.50001m 0)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
vprofile profile 0 pwl(0 0.1u 14.02m 0.1u 14.021m 10m 15m 10m 15.001m 0.1u)

* the load fades out below 0.1 V, so it cannot pull VOUT below ground at VIN = 0
bload vout 0 i = v(profile) * min(max(v(vout)/0.1, 0), 1)

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.control
tran 100n 17m 0 2u
let reference = 1000*v(xdut.xbias.vr)
meas tran reference_mv avg reference from=12m to=14m
meas tran standby_high_v max v(vout) from=12m to=14m
meas tran standby_low_v min v(vout) from=12m to=14m
meas tran idle_high_v max v(vout) from=14.01m to=14.02m
meas tran idle_low_v min v(vout) from=14.01m to=14.02m
meas tran loaded_high_v max v(vout) from=14.1m to=15m
meas tran loaded_low_v min v(vout) from=14.1m to=15m
meas tran returned_high_v max v(vout) from=16m to=17m
meas tran returned_low_v min v(vout) from=16m to=17m
if reference_mv < 1
  echo "Error: the current reference did not start"
end
let errors = vector(8)
let errors[0] = abs(standby_high_v - 1.8)
let errors[1] = abs(standby_low_v - 1.8)
let errors[2] = abs(idle_high_v - 1.8)
let errors[3] = abs(idle_low_v - 1.8)
let errors[4] = abs(loaded_high_v - 1.8)
let errors[5] = abs(loaded_low_v - 1.8)
let errors[6] = abs(returned_high_v - 1.8)
let errors[7] = abs(returned_low_v - 1.8)
let error_mv = 1000*vecmax(errors)
echo "standby at 0.1 uA, 12 ms to 14 ms: $&standby_low_v V to $&standby_high_v V"
echo "active at 0.1 uA, 14.01 ms to 14.02 ms: $&idle_low_v V to $&idle_high_v V"
echo "active at 10 mA, 14.1 ms to 15 ms: $&loaded_low_v V to $&loaded_high_v V"
echo "standby again at 0.1 uA, 16 ms to 17 ms: $&returned_low_v V to $&returned_high_v V"
echo "reference across the bias resistor: $&reference_mv mV"
echo "worst distance from 1.8 V in these windows, in mV:"
print error_mv
.endc
.end

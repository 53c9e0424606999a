active current limit, load ramp and short
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 1.8
rstate state_drive state 1k
.include trim_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0

* load, ramped at 10 mA per ms
* tanh makes the load a resistor below about 0.4 V, so VOUT cannot go negative under the limit.
vprogram program 0 pwl(0 10m 0.2m 10m 5.2m 60m 5.21m 10m)
vload vout load 0
bload load 0 i = v(program)*tanh(2.5*max(v(load), 0))

* short of 0.5 ohm for 200 us
vshort shortcontrol 0 pwl(0 0 6.5m 0 6.501m 1 6.7m 1 6.701m 0)
sshort vout shortnode shortcontrol 0 shortswitch
.model shortswitch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
rshort shortnode shortsense 0.49
vshortsense shortsense 0 0

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.control
op
.include operating_point_check.control
tran 1u 8.7m 0 2u
meas tran level avg v(vout) from=0.1m to=0.2m
let threshold = level - 0.1
meas tran limit_time when v(vout)=threshold fall=1 td=0.2m
meas tran limit_a find i(vload) when v(vout)=threshold fall=1 td=0.2m
meas tran recovered avg v(vout) from=6.4m to=6.5m
* the supply current, since the output capacitor alone feeds the short's first amperes
meas tran short_a avg i(vsupply) from=6.6m to=6.7m
meas tran short_peak_a min i(vsupply) from=6.5m to=6.7m
meas tran highest max v(vout) from=6.7m to=8.7m
let limit_ma = 1000*limit_a
let short_ma = -1000*short_a
let short_peak_ma = -1000*short_peak_a
let overshoot_mv = 1000*(highest - 1.8)
echo "level = $&level"
echo "recovered = $&recovered"
if abs(recovered - level) > 0.01
  echo "Error: the output had not recovered from the ramp before the short"
end
echo "limit_ma = $&limit_ma"
echo "short_ma = $&short_ma"
echo "short_peak_ma = $&short_peak_ma"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end

hot-plug of a charged store onto VIN
* state_connection: 0 drives STATE low, 1 ties it to VOUT
.param code=16 state_connection=0

* store and its switch, which falls from 1 Gohm to 10 ohm in 1 us
cstore store 0 100u ic={vdd}
vmeter store store_meter 0
vcontrol control 0 pwl(0 0 1u 1)
bswitch store_meter vin i = v(store_meter, vin) / (10 * pow(10, 8*(1 - v(control))))
vreference reference 0 {vref}
rreference reference vref 10k
.param state_low = {state_connection == 0 ? 1 : 0}
.param state_tied = {state_connection == 1 ? 1 : 0}
bstate state 0 i = {state_low}*v(state)/1k + {state_tied}*(v(state) - v(vout))/1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0

* 0.1 uA, fading below 0.1 V so it cannot pull VOUT under ground
bload vout 0 i = 0.1u * min(max(v(vout)/0.1, 0), 1)

* KLU, twice as fast here as this ngspice's default Sparse to the same figures
.options klu

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.csparam connection = {state_connection}
.save v(vin) v(vout) v(store) v(pgood) v(xdut.act) v(xdut.xbias.vr) i(vmeter)

* every node but the store starts at 0 V
.control
tran 100n 40m 0 2u uic
set wr_singlescale
set wr_vecnames
wrdata hot_plug.txt v(vin) v(vout) v(pgood)
let reference = 1000*v(xdut.xbias.vr)
meas tran reference_mv avg reference from=30m to=40m
if reference_mv < 1
  echo "Error: the current reference did not start"
end
let store_ma = 1000*i(vmeter)
meas tran store_peak_ma max store_ma from=5u to=40m
meas tran store_first_ma max store_ma from=0 to=5u
meas tran lowest_vin_v min v(vin) from=5u to=40m
meas tran vout_v find v(vout) at=40m
meas tran act_v find v(xdut.act) at=40m
let error_mv = 1000*abs(vout_v - 1.8)
print connection store_peak_ma store_first_ma lowest_vin_v act_v error_mv
.endc
.end

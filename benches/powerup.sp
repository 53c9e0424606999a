power-up from VIN with STATE driven low, tied to VOUT or floating
* state_connection: 0 drives STATE low, 1 ties it to VOUT, 2 leaves the pin alone
.param code=16 state_connection=0 load_resistance=1e12

* board
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
.param state_low = {state_connection == 0 ? 1 : 0}
.param state_tied = {state_connection == 1 ? 1 : 0}
* 1 kohm to ground, 1 kohm to VOUT, or no current at all
bstate state 0 i = {state_low}*v(state)/1k + {state_tied}*(v(state) - v(vout))/1k
.include trim_pins.spice
.include status_pins.spice
* an undriven PGOOD shows high
rpgood pgood vout 10meg
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0

* 0.1 uA once VIN is up, fading below 0.1 V so it cannot pull VOUT under ground
bload vout 0 i = 0.1u * (time > 100u ? 1 : 0) * min(max(v(vout)/0.1, 0), 1)
* a resistive load from the start, open unless a row sets it
rload vout 0 {load_resistance}

* KLU, twice as fast here as this ngspice's default Sparse to the same figures
.options klu

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.csparam connection = {state_connection}
.csparam load_ohms = {load_resistance}
.save v(vin) v(vout) v(state) v(pgood) v(ready) v(xdut.act) v(xdut.xbias.vr) i(vsupply)

.control
tran 100n 40m 0 2u
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vin) v(vout) v(pgood) v(ready)
let reference = 1000*v(xdut.xbias.vr)
meas tran reference_mv avg reference from=30m to=40m
meas tran vout_v find v(vout) at=40m
meas tran state_v find v(state) at=40m
meas tran act_v find v(xdut.act) at=40m
meas tran pgood_end_v find v(pgood) at=40m
let supply_ma = -1000*i(vsupply)
meas tran peak_supply_ma max supply_ma
meas tran peak_after_ramp_ma max supply_ma from=100u to=40m
* pgood while vout is still low
let pgood_low_window = v(pgood) * (v(vout) lt 1.6)
meas tran pgood_early_v max pgood_low_window
if reference_mv < 1
  echo "Error: the current reference did not start"
end
let error_mv = 1000*abs(vout_v - 1.8)
print connection load_ohms error_mv peak_supply_ma peak_after_ramp_ma pgood_early_v pgood_end_v
.endc
.end

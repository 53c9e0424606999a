PGOOD through a dip of VIN to 0.5 V with STATE tied to VOUT
.param code=16

* board
vsupply supply 0 pwl(0 {vdd} 1m {vdd} 1.1m 0.5 3.1m 0.5 3.2m {vdd})
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
rstate state vout 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 0.1u

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.save v(vin) v(vout) v(pgood) v(xdut.act) v(xdut.xbias.vr)

.control
op
.include operating_point_check.control
tran 100n 25m 0 2u
set wr_singlescale
set wr_vecnames
wrdata status_dip.txt v(vin) v(vout) v(pgood)
meas tran dip_vout_v min v(vout) from=1m to=3.2m
let low_pgood = v(pgood) * (v(vout) lt 1.6)
meas tran pgood_early_v max low_pgood from=1m to=25m
meas tran vout_v find v(vout) at=25m
meas tran pgood_end_v find v(pgood) at=25m
let error_mv = 1000*abs(vout_v - 1.8)
print dip_vout_v pgood_early_v pgood_end_v error_mv
.endc
.end

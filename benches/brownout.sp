brown-out of VIN to 1.9 V in active mode at full load
.param code=16

* board
vsupply supply 0 pwl(0 {vdd} 100u {vdd} 110u 1.9 210u 1.9 220u {vdd})
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 1.8
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 10m

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* latch set, as after a power-up
* At 10 mA the circuit has a second operating point with the latch cleared and VOUT
* held low, which op finds even with a nodeset, so the transient starts from an
* operating point with the latch held set, released at time 0.
.ic v(xdut.xmode.qb)=0

.save v(vin) v(vout) v(pgood) v(xdut.act) v(xdut.xbias.vr) i(vsense)

.control
tran 20n 500u 0 100n
.include latched_start_check.control
set wr_singlescale
set wr_vecnames
wrdata brownout.txt v(vin) v(vout) v(pgood)
meas tran cap_a avg i(vsense) from=1u to=90u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control
meas tran before_v find v(vout) at=99u
meas tran lowest_v min v(vout) from=100u to=500u
meas tran after_v find v(vout) at=420u
meas tran act_lowest_v min v(xdut.act) from=100u to=500u
let dip_mv = 1000*(before_v - lowest_v)
let error_mv = 1000*abs(after_v - before_v)
print dip_mv act_lowest_v error_mv
.endc
.end

current limit in active mode
.param code=16

* board
vsupply supply 0 {vdd}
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

* load ramp, back to 10 mA, then the short
* The load turns resistive below 1 V, so that VOUT stays above ground past the limit.
vramp ramp 0 pwl(0 10m 0.1m 10m 5.1m 60m 5.11m 10m)
bload vout 0 i = v(ramp)*min(max(v(vout), 0), 1)
vshort short_drive 0 pwl(0 0 6.3m 0 6.301m 1 6.5m 1 6.501m 0)
sshort vout short_end short_drive 0 short_switch
rshort short_end 0 0.5
.model short_switch sw vt=0.5 vh=0 ron=1m roff=1g

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* latch set, as after a power-up
* At 10 mA the circuit has a second operating point with the latch cleared and VOUT
* held low, which op finds even with a nodeset, so the transient starts from an
* operating point with the latch held set, released at time 0.
.ic v(xdut.xmode.qb)=0

.control
tran 1u 8.5m 0 1u
.include latched_start_check.control
set wr_singlescale
set wr_vecnames
wrdata limit.txt v(ramp) v(vout) i(vsense)
meas tran cap_a avg i(vsense) from=20u to=100u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control

* limit, VOUT 100 mV under its 10 mA level
meas tran level avg v(vout) from=50u to=100u
let threshold = level - 0.1
meas tran limit_s when v(vout)=threshold fall=1
meas tran load_a find v(ramp) at=limit_s
* the output capacitor carries part of the ramp once VOUT falls, so its share is taken off
meas tran cap_at_limit_a find i(vsense) at=limit_s
let limit_ma = 1000*(load_a + cap_at_limit_a)

* short and its removal
meas tran short_a avg i(vsupply) from=6.4m to=6.5m
meas tran short_peak_a min i(vsupply) from=6.3m to=6.5m
meas tran highest max v(vout) from=6.501m to=8.5m
let short_ma = -1000*short_a
let short_peak_ma = -1000*short_peak_a
let overshoot_mv = 1000*(highest - 1.8)
print limit_ma short_ma short_peak_ma overshoot_mv
.endc
.end

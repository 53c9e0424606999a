regulation in both modes
.param iload=0 state=0 code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 {state}
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 {iload}

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* latch set, as after a power-up
* At 10 mA in active mode the circuit has a second operating point with the latch
* cleared and VOUT pulled low, which op finds, so each transient starts from an
* operating point with the latch held set, released at time 0.
.ic v(xdut.xmode.qb)=0

.control
set worst = 0
alterparam state = 0
foreach load 0.1u 50u
  alterparam iload = $load
  reset
  .include regulation_point.control
end
alterparam state = 1.8
foreach load 0 10u 10m
  alterparam iload = $load
  reset
  .include regulation_point.control
end
let error_mv = $worst
print error_mv
.endc
.end

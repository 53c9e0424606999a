standby supply rejection
.param iload=0.1u code=16

* board
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 0
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 {iload}

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.control
set worst = 1000
set wr_singlescale
set wr_vecnames
foreach load 0.1u 50u
  alterparam iload = $load
  reset
  op
  .include operating_point_check.control
  ac dec 10 1 1meg
  meas ac rejection_db find vdb(vout) at=1k
  let psrr_db = -vdb(vout)
  wrdata psrr_{$load}.txt psrr_db
  let point_psrr_db = -rejection_db
  echo "load $load"
  print point_psrr_db
  if point_psrr_db < $worst
    set worst = "$&point_psrr_db"
  end
end
let psrr_1k_db = $worst
print psrr_1k_db
.endc
.end

standby pass current at the corner's 50 uA gate voltage, VOUT held at 1.8 V

vsupply supply 0 {vdd}
rsupply supply vin 0.2
vactb actb_drive 0 {vdd}
ractb actb_drive actb 1k
vgate pgs 0 {vgate}
vhold vout 0 1.8

xdut vin vout pgs actb tnr_standby_pass

.control
set num_threads=1
op
let current_ua = 1e6*i(vhold)
let gate_v = v(pgs)
print gate_v
print current_ua
.endc
.end

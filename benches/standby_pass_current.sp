standby pass current at the corner's 50 uA gate voltage, VOUT held at 1.8 V

vsupply vin 0 {vdd}
vactb actb 0 {vdd}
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

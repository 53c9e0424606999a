active pass sense ratio at 10 mA, both drains held at 1.8 V

vsupply supply 0 {vdd}
rsupply supply vin 0.2
vact act_drive 0 {vdd}
ract act_drive act 1k
vgate pga 0 0
vhold vout 0 1.8
* tnr_limit's cascode holds SNS at VOUT within a few millivolts at 10 mA
vsense sns 0 1.8

xdut vin vout pga act sns tnr_active_pass

.control
set num_threads=1
dc vgate 0 4.0 0.002
let ipass = i(vhold)
meas dc pga_coarse when ipass=10m cross=last
if pga_coarse < 0 or pga_coarse > 4.0
  echo "Error: no gate voltage gives 10 mA"
end
let low = pga_coarse - 0.01
let high = pga_coarse + 0.01
dc vgate $&low $&high 0.00002
let ipass = i(vhold)
meas dc pga_v when ipass=10m cross=last
set gate = "$&pga_v"
alter vgate dc = $gate
op
let pass_ma = 1000*i(vhold)
let sense_ua = 1e6*i(vsense)
let ratio = i(vhold)/i(vsense)
echo "pga_v = $gate"
print pass_ma sense_ua
if abs(pass_ma - 10) > 0.01
  echo "Error: the pass device carries $&pass_ma mA, not 10 mA"
end
print ratio
.endc
.end

Active pass device leakage into the output in standby

vsupply supply 0 {vdd}
rsupply supply vin 0.2
vact actsource 0 0
ract actsource act 1k
vhold vout 0 1.8

* the sense drain joins VOUT, so its leakage counts with the pass device
xpass vin vout pga act vout tnr_active_pass

.control
op
let ileak_na = 1e9*i(vhold)
let vsg_mv = 1000*(v(vin)-v(pga))
echo "ileak_na = $&ileak_na"
echo "vsg_mv = $&vsg_mv"
.endc
.end

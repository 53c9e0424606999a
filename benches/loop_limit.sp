limit loop gain in a short, broken between the sense drain and the limit
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 1.8
rstate state_drive state 1k
.include trim_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
rshort vout 0 0.5

* the macro, with the sense drain apart from the limit input
xbias vin 0 isb iao ifs ibl vn act tailready run ilim ilc ilp tnr_bias
* latch held set, as once PGOOD has risen
xmode vin 0 state act actb vn vin tnr_mode
xstandby_ota vin 0 vref fb pgs isb actb tnr_standby_ota
xstandby_pass vin vout pgs actb tnr_standby_pass
xactive_ota vin 0 vref fb oas iao act tailready preset tnr_active_ota
xfollower vin 0 oas pga vout ifs ibl act tnr_follower
xactive_pass vin vout pga act sense_drain tnr_active_pass
xlimit vin 0 vout sense_input oas ilim ilc ilp actb tnr_limit
xdivider vout fb 0 trim0 trim1 trim2 trim3 trim4 tap tnr_divider

* current-mode loop break, closed at DC
* At AC the sense drain sees a short to ground in place of the cascode's low
* input impedance, and the current it returns is compared with the injected one.
lbreak sense_drain sense_input 1e12
cterminate sense_drain terminate 1
vterminate terminate 0 0
iinject 0 sense_input dc 0 ac 1

.control
op
let reference_mv = 1000*v(xbias.vr)
let output_ma = 2000*v(vout)
print reference_mv output_ma
if reference_mv < 1
  echo "Error: the current reference did not start"
end
ac dec 40 1 1g
let gain = -i(vterminate)
* db() refuses a gain of exactly zero
let gain_db = 20*log10(mag(gain) + 1e-20)
let phase_deg = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
meas ac crossing_hz when gain_db=0 fall=1
meas ac crossing_phase find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + crossing_phase
print crossing_hz pm_deg
.endc
.end

active loop gain, broken at the active OTA feedback input
.param iload=10u code=16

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
iload vout 0 {iload}

* the macro, with the active OTA fed from the break
xbias vin 0 isb iao ifs ibl vn act tailready run ilim ilc ilp tnr_bias
* latch held set, as once PGOOD has risen
xmode vin 0 state act actb vn vin tnr_mode
xstandby_ota vin 0 vref fb pgs isb actb tnr_standby_ota
xstandby_pass vin vout pgs actb tnr_standby_pass
xactive_ota vin 0 vref fbo oas iao act tailready preset tnr_active_ota
xfollower vin 0 oas pga vout ifs ibl act tnr_follower
xactive_pass vin vout pga act sns tnr_active_pass
xlimit vin 0 vout sns oas ilim ilc ilp actb tnr_limit
xdivider vout fb 0 trim0 trim1 trim2 trim3 trim4 tap tnr_divider

* loop break, closed at DC
* 1e6 H loaded the 2 Mohm FB node below about 10 Hz, so the break is far larger
lbreak fb fbo 1e12
cinject fbo inject 1
vinject inject 0 dc 0 ac 1

* a start near regulation for the operating point: with every cell of the active
* path drawn, the point at ss_cold and 10 uA fails gmin and source stepping, and
* only from this start does the transient fallback reach the regulating state
.nodeset v(vout)=1.8

.control
op
let reference_mv = 1000*v(xbias.vr)
print reference_mv v(vout)
if reference_mv < 1
  echo "Error: the current reference did not start"
end
ac dec 40 0.01 100meg
let gain = -v(fb)/v(fbo)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
meas ac crossover_hz when gain_db=0
meas ac crossing_phase find phase_deg when gain_db=0
let pm_deg = 180 + crossing_phase
print crossover_hz pm_deg
.endc
.end

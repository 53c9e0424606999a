output noise from .noise, in standby at 0.1 uA or in active mode at 10 mA
.param code=16 state=0

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 dc {vref} ac 1
rreference reference vref 10k
vstate state_drive 0 {state}
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
.param active = {state > 0.9 ? 1 : 0}
iload vout 0 {active ? 10m : 0.1u}

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

* KLU breaks .noise
.options sparse

* latch set, as after a power-up
* At 10 mA in active mode the operating point also rests with the latch cleared
* and VOUT pulled below ground, and op finds that one, ignoring a nodeset. The
* status cell drives SET to VIN once VOUT is up, so 1 ohm to VIN picks the
* state it would reach without moving it.
rset vin xdut.set {active ? 1 : 1e15}

.csparam mode = {active}

* ngspice devices are silent in transient, so these figures are estimates
* from .noise. They include the thermal noise of the bench's 10 kohm in
* front of VREF and leave out the noise of the reference itself. The kit
* gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the figures
* also leave out that of the switches that are fully on, which
* contributions.txt lists with negative values.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

op
.include operating_point_check.control
let act_margin = v(xdut.act) - v(vin)/2
if mode > 0.5
  if act_margin < 0
    echo "Error: the active regulator was off"
  end
else
  if act_margin > 0
    echo "Error: the active regulator was on"
  end
end

* the density, in V^2/Hz while sqrnoise is set
noise v(vout) vreference dec 20 1 1meg
setplot noise1
let density = sqrt(onoise_spectrum)
wrdata noise.txt density

* the total from 10 Hz to 100 kHz, with every device's share
noise v(vout) vreference dec 20 10 100k 1
setplot noise4
print all > contributions.txt
* written so that a nan fails too
if onoise_total > 0
else
  echo "Error: the integrated output noise is not positive"
end
let total_uv = 1e6*sqrt(onoise_total)
let reference_resistor_uv = 1e6*sqrt(onoise_total_rreference)
if mode > 0.5
  let noise_active_uv = total_uv
  print noise_active_uv reference_resistor_uv
else
  let noise_standby_uv = total_uv
  print noise_standby_uv reference_resistor_uv
end
.endc
.end

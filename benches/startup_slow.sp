Bias reference start-up on a 10 s supply ramp and after a supply dip

.subckt bias_loads VIN VREF ISB IAO IFS IBL
* standby ota tail, pair gates at vref
XSSB ISB VIN TSB 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSA DSA VREF TSB 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSB DSB VREF TSB 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLSA DSA DSA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLSB DSB DSA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* active ota tail
XSAO IAO VIN TAO 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAA DAA VREF TAO 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAB DAB VREF TAO 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLAA DAA DAA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLAB DAB DAA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* native follower with its gate preset to vin
XSFS IFS VIN TFS 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFOL VIN VIN TFS 0 sky130_fd_pr__nfet_05v0_nvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* vout bleed, vout held near 1.8 V by a kit resistor from vin
XSBL IBL VIN TBL 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBL VIN TBL 0 sky130_fd_pr__res_high_po W=0.35 L=150
.ends

* 10 s ramp from zero
Vramp rampsource 0 pwl(0 0 10 {vdd})
Rramp rampsource vramp 0.2
* the limit's three sinks draw from the supply node
Xrampbias vramp 0 rampisb rampiao rampifs rampibl rampvn vramp rampready ramprun vramp vramp vramp tnr_bias
Xrampload vramp vref rampisbload rampiaoload rampifsload rampiblload bias_loads
Vrampisb rampisbload rampisb 0
Vrampiao rampiaoload rampiao 0
Vrampifs rampifsload rampifs 0
Vrampibl rampiblload rampibl 0

* start-up, dip to 0.5 V, hold, then 1 s recovery ending at 1.016 s
Vdip dipsource 0 pwl(0 0 10u {vdd} 10m {vdd} 11m 0.5 16m 0.5 1.016 {vdd})
Rdip dipsource vdip 0.2
Xdipbias vdip 0 dipisb dipiao dipifs dipibl dipvn vdip dipready diprun vdip vdip vdip tnr_bias
Xdipload vdip vref dipisbload dipiaoload dipifsload dipiblload bias_loads
Vdipisb dipisbload dipisb 0
Vdipiao dipiaoload dipiao 0
Vdipifs dipifsload dipifs 0
Vdipibl dipiblload dipibl 0

Vreference refsource 0 {vref}
Rreference refsource vref 10k

.save v(vramp) v(vdip) i(vrampisb) i(vdipisb)
.tran 100u 10.02 0 200u

.control
run

* final values, 15 ms to 20 ms after the slow ramp ends
meas tran rampfinal avg i(vrampisb) from=10.015 to=10.02
meas tran dipfinal avg i(vdipisb) from=10.015 to=10.02
meas tran dipbefore avg i(vdipisb) from=8m to=10m
meas tran dipfloor avg i(vdipisb) from=15m to=16m

* slow ramp, last exit from the 10 percent band
let low = 0.9*rampfinal
let high = 1.1*rampfinal
let half = 0.5*rampfinal
let rampexit = -1
meas tran rampexit when i(vrampisb)=$&low cross=last
meas tran ramppeak max i(vrampisb) from=1 to=10.02
let ramphigh = 0
if ramppeak > high
  let ramphigh = -1
  meas tran ramphigh when i(vrampisb)=$&high cross=last
end
let rampstart = -1
meas tran rampstart when i(vrampisb)=$&half cross=1
let slow = 1e6
let startv = -1
if rampexit > 0 & ramphigh > -1 & rampstart > 0 & rampfinal > 100n & rampfinal < 1u
  let tlast = rampexit
  if ramphigh > rampexit
    let tlast = ramphigh
  end
  let slow = (tlast - 10)*1e3
  if slow < 0
    let slow = 0
  end
  meas tran startv find v(vramp) at=$&rampstart
end

* dip, the reference must run before it and collapse during it
let low = 0.9*dipfinal
let high = 1.1*dipfinal
let dipexit = -1
meas tran dipexit when i(vdipisb)=$&low cross=last
meas tran dippeak max i(vdipisb) from=16m to=10.02
let diphigh = 0
if dippeak > high
  let diphigh = -1
  meas tran diphigh when i(vdipisb)=$&high cross=last
end
let dip = 1e6
let dipchange = abs(dipbefore - dipfinal)/dipfinal
let dipdepth = dipfloor/dipfinal
if dipexit > 0 & diphigh > -1 & dipchange < 0.1 & dipdepth < 0.1 & dipfinal > 100n & dipfinal < 1u
  let tlast = dipexit
  if diphigh > dipexit
    let tlast = diphigh
  end
  let dip = (tlast - 1.016)*1e3
  if dip < 0
    let dip = 0
  end
end

let rampfinal_na = rampfinal*1e9
let dipfloor_na = dipfloor*1e9
echo "slow_settle_ms = $&slow"
echo "slow_start_v = $&startv"
echo "slow_iref_na = $&rampfinal_na"
echo "dip_settle_ms = $&dip"
echo "dip_floor_na = $&dipfloor_na"
.endc
.end

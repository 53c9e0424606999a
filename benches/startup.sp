Bias reference start-up on a supply ramp

* each output drives a stand-in of its user through a closed enable switch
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
* native follower with its gate preset to vin, the highest drain voltage of ifs
XSFS IFS VIN TFS 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFOL VIN VIN TFS 0 sky130_fd_pr__nfet_05v0_nvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* vout bleed, vout held near 1.8 V by a kit resistor from vin
XSBL IBL VIN TBL 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBL VIN TBL 0 sky130_fd_pr__res_high_po W=0.35 L=150
.ends

Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vin 0.2
Vreference refsource 0 {vref}
Rreference refsource vref 10k

Vcore vin corein 0
* the limit's three sinks draw from vin, outside the measured core current
Xbias corein 0 isb iao ifs ibl vn corein ready run vin vin vin tnr_bias
Xloads vin vref isbload iaoload ifsload iblload bias_loads
Visb isbload isb 0
Viao iaoload iao 0
Vifs ifsload ifs 0
Vibl iblload ibl 0

.csparam ramp = {ramp}
.save i(visb) i(viao) i(vifs) i(vibl) i(vcore)
.tran 0.5u {ramp+2m} 0 2u

.control
run

* final value over the last 200 us
let tend = ramp + 2m
let tfinal = tend - 200u
meas tran iref avg i(visb) from=$&tfinal to=$&tend
meas tran icore avg i(vcore) from=$&tfinal to=$&tend
meas tran iao avg i(viao) from=$&tfinal to=$&tend
meas tran ifs avg i(vifs) from=$&tfinal to=$&tend
meas tran ibl avg i(vibl) from=$&tfinal to=$&tend

* last exit from the 10 percent band
let low = 0.9*iref
let high = 1.1*iref
let tlow = -1
meas tran tlow when i(visb)=$&low cross=last
meas tran ipeak max i(visb) from=$&ramp to=$&tend
let thigh = 0
if ipeak > high
  let thigh = -1
  meas tran thigh when i(visb)=$&high cross=last
end

* a reference that never started, or a measure that failed, fails the limit
let settle = 1e6
if tlow > 0 & thigh > -1 & iref > 100n & iref < 1u
  let tlast = tlow
  if thigh > tlow
    let tlast = thigh
  end
  let settle = (tlast - ramp)*1e6
  if settle < 0
    let settle = 0
  end
end

let iref_na = iref*1e9
let icore_na = icore*1e9
let iao_ua = iao*1e6
let ifs_ua = ifs*1e6
let ibl_ua = ibl*1e6
echo "settle_us = $&settle"
echo "iref_na = $&iref_na"
echo "icore_na = $&icore_na"
echo "iao_ua = $&iao_ua"
echo "ifs_ua = $&ifs_ua"
echo "ibl_ua = $&ibl_ua"
.endc
.end

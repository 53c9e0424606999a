active OTA input-referred offset, output held at its operating point

* supply, reference, enable and preset release
vsupply supply 0 {vdd}
rsupply supply vin 0.2
ract vin act 1k
rready vin ready 1k
vreference reference 0 {vref}
rreference reference vref 10k

* tail current as tnr_bias gives it at this corner
vtail iao sink 0
itail sink 0 {itail}

xdut vin 0 vref fb oas iao act ready preset tnr_active_ota

* copy of the follower's native device as the load on OAS
xfollower vin oas pga 0 sky130_fd_pr__nfet_05v0_nvt L=1 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0
ifollower pga 0 8u

* ideal servo on FB that holds OAS where the follower holds it in regulation at 10 uA
* bounded to 50 mV about VREF, as in the standby OTA's bench
bservo fb 0 v = v(vref) + 0.05*tanh(200*(v(vin) - {oas_drop} - v(oas)))

* the corner's figures as nodes, for the checks below
vexpected_tail expected_tail 0 {1e6*itail}
vexpected_drop expected_drop 0 {oas_drop}

.control
set num_threads=1
op
let tail_ua = 1e6*i(vtail)
let oas_drop_v = v(vin) - v(oas)
let preset_drop_v = v(vin) - v(preset)
let offset_mv = 1000*(v(fb) - v(vref))
print tail_ua oas_drop_v preset_drop_v
if abs(tail_ua - v(expected_tail)) > 0.01
  echo "Error: the tail carries $&tail_ua uA, not the corner's current"
end
if abs(oas_drop_v - v(expected_drop)) > 0.005
  echo "Error: the servo did not hold OAS at its operating point"
end
if preset_drop_v > 0.1
  echo "Error: the OAS preset is not released"
end
print offset_mv
.endc
.end

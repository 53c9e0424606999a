Bias reference kicked by the mode switches
.param code=16

* board
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vreference reference 0 {vref}
rreference reference vref 10k
vstate state_drive 0 pwl(0 0 10u 0 10.01u 1.8 60u 1.8 60.01u 0)
rstate state_drive state 1k
.include trim_pins.spice
.include status_pins.spice
cout vout esr 4.7u
resr esr sense 0.1
vsense sense 0 0
iload vout 0 0.1u

xdut vin 0 vout vref state trim0 trim1 trim2 trim3 trim4 pgood ready tnr_regulator
.include $ROOT/spice/tnr_regulator.spice

.save v(xdut.xbias.vr) v(xdut.vn) i(vsense)
+ @m.xdut.xbias.xm10.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xbias.xm11.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xbias.xm12.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
op
.include operating_point_check.control
tran 10n 460u 0 50n
let reference = v(xdut.xbias.vr)
let standby_tail = @m.xdut.xbias.xm10.msky130_fd_pr__nfet_g5v0d10v5[id]
let active_tail = @m.xdut.xbias.xm11.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower_sink = @m.xdut.xbias.xm12.msky130_fd_pr__nfet_g5v0d10v5[id]

* settled values, standby before the rise and at the end, active before the fall
meas tran cap_a avg i(vsense) from=1u to=10u
meas tran vn_standby avg v(xdut.vn) from=5u to=10u
meas tran vn_active avg v(xdut.vn) from=55u to=60u
meas tran vr_active avg reference from=55u to=60u
meas tran vr_final avg reference from=440u to=460u
meas tran isb_final avg standby_tail from=440u to=460u
meas tran iao_active avg active_tail from=55u to=60u
meas tran ifs_active avg follower_sink from=55u to=60u
let cap_current_na = cap_a*1e9
print cap_current_na
.include settled_check.control

* largest excursion of vn after each edge
meas tran vn_rise_high max v(xdut.vn) from=10u to=60u
meas tran vn_rise_low min v(xdut.vn) from=10u to=60u
meas tran vn_fall_high max v(xdut.vn) from=60u to=460u
meas tran vn_fall_low min v(xdut.vn) from=60u to=460u
meas tran vr_rise_low min reference from=10u to=60u
meas tran vr_fall_low min reference from=60u to=460u
meas tran isb_fall_low min standby_tail from=60u to=460u

* last exit from the 10 percent band after each edge, -1 where a measure failed
let exits = vector(6)
let k = 0
foreach edge 10u 60u
  if $edge = 10u
    let tend = 60u
    let settled = vr_active
  else
    let tend = 460u
    let settled = vr_final
  end
  foreach side 0.9 1.1
    let level = $side*settled
    let exits[k] = 0
    let crossing = -1
    if $side = 0.9
      meas tran peak min reference from=$edge to=$&tend
      if peak < level
        meas tran crossing when reference=$&level cross=last from=$edge to=$&tend
        let exits[k] = crossing - $edge
      end
    else
      meas tran peak max reference from=$edge to=$&tend
      if peak > level
        meas tran crossing when reference=$&level cross=last from=$edge to=$&tend
        let exits[k] = crossing - $edge
      end
    end
    let k = k + 1
  end
end

* the standby tail after the fall, whose switch closes at the edge
meas tran isb_fall_high max standby_tail from=60u to=460u
foreach side 0.9 1.1
  let level = $side*isb_final
  let exits[k] = 0
  let crossing = -1
  if isb_fall_low < level & isb_fall_high > level
    meas tran crossing when standby_tail=$&level cross=last from=60u to=460u
    let exits[k] = crossing - 60u
  end
  let k = k + 1
end

* active tail and follower sink within 10 percent after the rise
let wake = vector(2)
let level = 0.9*iao_active
let crossing = -1
meas tran crossing when active_tail=$&level cross=last from=10u to=60u
let wake[0] = crossing - 10u
let level = 0.9*ifs_active
let crossing = -1
meas tran crossing when follower_sink=$&level cross=last from=10u to=60u
let wake[1] = crossing - 10u

* a reference that never started, or a measure that failed, fails the limits
let kick_us = 1e6
let tail_us = 1e6
let wake_us = 1e6
if vr_active > 10m & vr_final > 10m & isb_final > 10n & iao_active > 1u & ifs_active > 1u
  if exits[0] >= 0 & exits[1] >= 0 & exits[2] >= 0 & exits[3] >= 0
    let kick_us = 1e6*vecmax(exits[0,3])
  end
  if exits[4] >= 0 & exits[5] >= 0
    let tail_us = 1e6*vecmax(exits[4,5])
  end
  if wake[0] > 0 & wake[1] > 0
    let wake_us = 1e6*vecmax(wake)
  end
end

let vn_rise_mv = 1000*(vn_rise_high - vn_standby)
let vn_fall_mv = 1000*(vn_fall_low - vn_active)
let vr_rise_min_pct = 100*vr_rise_low/vr_active
let vr_fall_min_pct = 100*vr_fall_low/vr_final
let isb_fall_min_pct = 100*isb_fall_low/isb_final
let iao_ua = 1e6*iao_active
let ifs_ua = 1e6*ifs_active
echo "kick_us = $&kick_us"
echo "tail_us = $&tail_us"
echo "wake_us = $&wake_us"
echo "vn_rise_mv = $&vn_rise_mv"
echo "vn_fall_mv = $&vn_fall_mv"
echo "vr_rise_min_pct = $&vr_rise_min_pct"
echo "vr_fall_min_pct = $&vr_fall_min_pct"
echo "isb_fall_min_pct = $&isb_fall_min_pct"
echo "iao_ua = $&iao_ua"
echo "ifs_ua = $&ifs_ua"
.endc
.end

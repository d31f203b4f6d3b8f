* Generator alone under row traffic
.include $ROOT/netlist/ret_gen.spice

* supplies, the reference behind 10 kohm, level low
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k
VLEVEL level 0 0

XGEN vref level vdd vret vdd 0 ret_gen

* the 16 drowsy rows' share of the rail capacitance
CROWS vret 0 0.7p

* row traffic: 80 fC dumped every 20 ns from 20 us to 30 us, as short current pulses
ITRAF vdd vret pulse(0 16u 20u 0.1n 0.1n 4.8n 20n 500)

* static push that engages the discharger, zero until the operating point after the transient
IPUSH vdd vret dc 0

* held rail for the current limit, 1 Tohm away until the last operating point
VFORCE force 0 dc 0
RFORCE force vret 1e12

.control
set num_threads=1
save v(vret) v(xgen.xcore.ref) i(vvdd) i(vvref) i(vforce) v(xgen.xcore.xdis.dg) v(xgen.xcore.fg)
save @m.xgen.xcore.xdis.xd0.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xdis.xd1.msky130_fd_pr__nfet_01v8[id]
save @m.xgen.xcore.xdis.xd2.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xdis.xd3.msky130_fd_pr__nfet_01v8[id]
tran 1n 40u 0 2n

* standby at the level, settled from the operating point
meas tran level find v(xgen.xcore.ref) at=19u
meas tran rail find v(vret) at=19u
meas tran ivdd avg i(vvdd) from=15u to=19u
meas tran ivref avg i(vvref) from=15u to=19u
* discharger current: the sum of its four units, which differ under mismatch
let idis = @m.xgen.xcore.xdis.xd0.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xdis.xd1.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xdis.xd2.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xdis.xd3.msky130_fd_pr__nfet_01v8[id]
meas tran idis_level find idis at=19u
let rail_error_mv = (rail - level)*1000
let standby_na = -(ivdd + ivref)*1e9
let dis_level_na = idis_level*1e9
print rail_error_mv standby_na dis_level_na

* traffic: peak above the level, least below it, return
meas tran traffic_max max v(vret) from=20u to=30u
meas tran after_min min v(vret) from=20u to=40u
let traffic_peak_mv = (traffic_max - level)*1000
let floor_mv = (after_min - level)*1000
let outside = (abs(v(vret) - level) gt 0.02) * (time gt 30u)
let t_back = vecmax(time * outside)
if t_back < 30u
  let t_back = 30u
end
let back_us = (t_back - 30u)*1e6
print traffic_peak_mv floor_mv back_us

* keep the transient's figures for the operating points below, which start plots of their own
set level_v = "$&level"
set rail_error_v = "$&rail_error_mv"
set traffic_peak_v = "$&traffic_peak_mv"
set floor_v = "$&floor_mv"
let force_v = level + 0.15
set force_v = "$&force_v"

* engagement: with 0.25 uA pushed, more than the bias sink takes, the discharger sets the rail
alter ipush dc = 0.25u
op
let engage_mv = (v(vret) - ($level_v))*1000
let window_low_mv = engage_mv - ($rail_error_v)
let window_high_mv = 60 - ($traffic_peak_v)
let window_floor_mv = ($floor_v) + 20
let window_mv = window_low_mv
if window_high_mv lt window_mv
  let window_mv = window_high_mv
end
if window_floor_mv lt window_mv
  let window_mv = window_floor_mv
end
print engage_mv window_low_mv window_high_mv window_floor_mv window_mv

* limit: the rail held 150 mV above the level
alter vforce dc = $force_v
alter rforce = 1
op
let limit_ua = (@m.xgen.xcore.xdis.xd0.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xdis.xd1.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xdis.xd2.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xdis.xd3.msky130_fd_pr__nfet_01v8[id])*1e6
print limit_ua
.endc
.end

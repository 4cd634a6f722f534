sampling drivers of d10 to d5, one side, with their shared sequence, block bench

* supply and reference through the package
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda_l 0.5
lvdda vdda_l vdda 1n
vvref vref_pin 0 {vref}
rvref vref_pin vref_l 0.5
lvref vref_l vref 1n
* stand-in for vdda_decap, damped
cdecap vdda vdda_damp 40p
rdecap vdda_damp 0 3
xdecap vref 0 vref_decap

* input bus, 2 kOhm of source and bootstrap switch
* levels of 1.2, 0, 1.2 and 0.6 V, each stepped at the start of tracking, then 0 and 1.2 V in power-down
vsource source 0 pwl(0 1.2 1082.5n 1.2 1083.5n 0 2082.5n 0 2083.5n 1.2 3082.5n 1.2 3083.5n 0.6
+ 4020n 0.6 4021n 0 4520n 0 4521n 1.2)
rsource source bus 2k

* top plate
* switch to vcm up to the sampling instant, then floating with the lsb sub-array behind the
* bridge, the comparator input and the wiring (about 20 fF)
vvcm vcm 0 0.6
xtop top sample vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ctop top 0 20f

* drivers and their shared sequence
xphases track hold release pass pass_b foot foot_n vdda 0 sampling_phases
xd10 in10 hold release pass pass_b foot bus out10 vref vdda 0 sampling_driver units=15
xd9 in9 hold release pass pass_b foot bus out9 vref vdda 0 sampling_driver units=8
xd8 in8 hold release pass pass_b foot bus out8 vref vdda 0 sampling_driver units=4
xd7 in7 hold release pass pass_b foot bus out7 vref vdda 0 sampling_driver units=2
xd6 in6 hold release pass pass_b foot bus out6 vref vdda 0 sampling_driver units=1
xd5 in5 hold release pass pass_b foot bus out5 vref vdda 0 sampling_driver units=1
* the other side's foot, with an estimate for the drains and wiring of its six drivers
cfoot_n foot_n 0 20f

* bottom plates, capm on top
xc10_1 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_2 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_3 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_4 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_5 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_6 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_7 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_8 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_9 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_10 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_11 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_12 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_13 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_14 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_15 top out10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_1 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_2 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_3 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_4 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_5 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_6 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_7 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_8 top out9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_1 top out8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_2 top out8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_3 top out8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_4 top out8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_1 top out7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_2 top out7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6_1 top out6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_1 top out5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

cplate10 out10 0 6.60f
cplate9 out9 0 3.52f
cplate8 out8 0 1.76f
cplate7 out7 0 0.88f
cplate6 out6 0 0.44f
cplate5 out5 0 0.44f
cwire10 out10 0 5.5f
cwire9 out9 0 4.8f
cwire8 out8 0 4.4f
cwire7 out7 0 4.2f
cwire6 out6 0 4.1f
cwire5 out5 0 4.1f

* frames of 1 us from 20 ns, falling clock edges every 62.5 ns
* sample falls at edge 3, track is high from edge 1 to 31 ns after edge 3
vsample sample 0 pwl(0 {vdd} 207.5n {vdd} 207.7n 0 1020n 0 1020.2n {vdd} 1207.5n {vdd} 1207.7n 0
+ 2020n 0 2020.2n {vdd} 2207.5n {vdd} 2207.7n 0 3020n 0 3020.2n {vdd} 3207.5n {vdd} 3207.7n 0
+ 4020n 0 4020.2n {vdd})
vtrack track 0 pwl(0 0 82.5n 0 82.7n {vdd} 238.5n {vdd} 238.7n 0 1082.5n 0 1082.7n {vdd}
+ 1238.5n {vdd} 1238.7n 0 2082.5n 0 2082.7n {vdd} 2238.5n {vdd} 2238.7n 0 3082.5n 0 3082.7n {vdd}
+ 3238.5n {vdd} 3238.7n 0)

* trial bits from a successive approximation of each level
* frame 2 is the n side: start code and trials complemented, so d10 and d5 go to ground
* power-down from 4020 ns: every plate at vref, then every plate at ground
vin10 in10 0 pwl(0 {vdd} 1332.5n {vdd} 1332.7n 0 2332.5n 0 2332.7n {vdd} 3332.5n {vdd} 3332.7n 0
+ 4020n 0 4020.2n {vdd} 4520n {vdd} 4520.2n 0)
vin9 in9 0 pwl(0 0 332.5n 0 332.7n {vdd} 1082.5n {vdd} 1082.7n 0 1332.5n 0 1332.7n {vdd} 1395n {vdd}
+ 1395.2n 0 2082.5n 0 2082.7n {vdd} 2332.5n {vdd} 2332.7n 0 2395n 0 2395.2n {vdd} 3082.5n {vdd}
+ 3082.7n 0 3332.5n 0 3332.7n {vdd} 4520n {vdd} 4520.2n 0)
vin8 in8 0 pwl(0 0 395n 0 395.2n {vdd} 1082.5n {vdd} 1082.7n 0 1395n 0 1395.2n {vdd} 1457.5n {vdd}
+ 1457.7n 0 2082.5n 0 2082.7n {vdd} 2395n {vdd} 2395.2n 0 2457.5n 0 2457.7n {vdd} 3082.5n {vdd}
+ 3082.7n 0 3395n 0 3395.2n {vdd} 4520n {vdd} 4520.2n 0)
vin7 in7 0 pwl(0 0 457.5n 0 457.7n {vdd} 1082.5n {vdd} 1082.7n 0 1457.5n 0 1457.7n {vdd} 1520n {vdd}
+ 1520.2n 0 2082.5n 0 2082.7n {vdd} 2457.5n {vdd} 2457.7n 0 2520n 0 2520.2n {vdd} 3082.5n {vdd}
+ 3082.7n 0 3457.5n 0 3457.7n {vdd} 4520n {vdd} 4520.2n 0)
vin6 in6 0 pwl(0 0 520n 0 520.2n {vdd} 1082.5n {vdd} 1082.7n 0 1520n 0 1520.2n {vdd} 1582.5n {vdd}
+ 1582.7n 0 2082.5n 0 2082.7n {vdd} 2520n {vdd} 2520.2n 0 2582.5n 0 2582.7n {vdd} 3082.5n {vdd}
+ 3082.7n 0 3520n 0 3520.2n {vdd} 4520n {vdd} 4520.2n 0)
vin5 in5 0 pwl(0 {vdd} 332.5n {vdd} 332.7n 0 582.5n 0 582.7n {vdd} 645n {vdd} 645.2n 0 1082.5n 0
+ 1082.7n {vdd} 1332.5n {vdd} 1332.7n 0 1582.5n 0 1582.7n {vdd} 1645n {vdd} 1645.2n 0 2332.5n 0
+ 2332.7n {vdd} 2582.5n {vdd} 2582.7n 0 2645n 0 2645.2n {vdd} 3332.5n {vdd} 3332.7n 0 3582.5n 0
+ 3582.7n {vdd} 3645n {vdd} 3645.2n 0 4020n 0 4020.2n {vdd} 4520n {vdd} 4520.2n 0)

.control
save v(out10) v(out9) v(out8) v(out7) v(out6) v(out5) v(bus) v(source) v(top) v(track)
+ v(in10) v(in5) v(vdda_pin) v(vref_pin) i(vvdda) i(vvref)
save @m.xd10.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xd10.xtrackp.msky130_fd_pr__pfet_01v8[id]
+ @m.xd10.xoutp.msky130_fd_pr__pfet_01v8[id]
save @m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id]
save v(xd10.gate) v(xd10.gate_up) v(xd10.gate_mid)
save @m.xd9.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xd9.xtrackp.msky130_fd_pr__pfet_01v8[id]
+ @m.xd9.xoutp.msky130_fd_pr__pfet_01v8[id]
save v(xd9.gate) v(xd9.gate_up) v(xd9.gate_mid)
save @m.xd8.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xd8.xtrackp.msky130_fd_pr__pfet_01v8[id]
+ @m.xd8.xoutp.msky130_fd_pr__pfet_01v8[id]
save v(xd8.gate) v(xd8.gate_up) v(xd8.gate_mid)
save @m.xd7.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xd7.xtrackp.msky130_fd_pr__pfet_01v8[id]
+ @m.xd7.xoutp.msky130_fd_pr__pfet_01v8[id]
save v(xd7.gate) v(xd7.gate_up) v(xd7.gate_mid)
save @m.xd6.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xd6.xtrackp.msky130_fd_pr__pfet_01v8[id]
+ @m.xd6.xoutp.msky130_fd_pr__pfet_01v8[id]
save v(xd6.gate) v(xd6.gate_up) v(xd6.gate_mid)
save @m.xd5.xtrackn.msky130_fd_pr__nfet_01v8[id] @m.xd5.xtrackp.msky130_fd_pr__pfet_01v8[id]
+ @m.xd5.xoutp.msky130_fd_pr__pfet_01v8[id]
save v(xd5.gate) v(xd5.gate_up) v(xd5.gate_mid)
save v(xphases.track_b) v(xphases.pull_set_b) v(xphases.pull_set_mid) v(xphases.pull) v(xphases.pull_low) v(xphases.hold_pre) v(xphases.hold_up) v(xphases.hold_down) v(xphases.hold_b) v(xphases.pass_pre) v(xphases.pass_up) v(xphases.pass_down) v(xphases.pass_buf) v(xphases.pass_b_pre) v(xphases.pass_b_mid) v(xphases.pass_b_buf) v(hold) v(release) v(pass) v(pass_b) v(foot) v(xphases.pull_high_b) v(xphases.pull_high) v(xphases.pull_high_sense) v(xphases.hold_sense) v(xphases.release_up) v(xphases.pull_up) v(xphases.pull_down)
* settling is read to 1 mV of 1.2 V, finer than the default reltol
option reltol=1e-4
tran 0.1n 5000n 0 0.5n

meas tran vdd_level find v(vdda_pin) at=1n
meas tran vref_level find v(vref_pin) at=1n

* tracking error at the sampling instants
let track_error_mv = 0
foreach f 0 1 2 3
  let ts = 207.5e-9 + 1e-6*$f
  meas tran vin_level find v(source) at=$&ts
  foreach d 10 9 8 7 6 5
    meas tran vplate find v(out$d) at=$&ts
    let track_error_mv = max(track_error_mv, 1e3*abs(vplate - vin_level))
  end
end

* settling to 1 mV after track falls, and after each trial bit
foreach d 10 9 8 7 6 5
  let track_settle$d = 0
  let trial_settle$d = 0
end
foreach f 0 1 2 3
  let t0 = 238.5e-9 + 1e-6*$f
  let tend = t0 + 93.5e-9
  foreach d 10 9 8 7 6 5
    meas tran vfin find v(out$d) at=$&tend
    let late = vecmax(time*(time gt t0)*(time lt tend)*(abs(v(out$d) - vfin) gt 1e-3))
    let track_settle$d = max(track_settle$d, (late - t0)*1e9)
  end
  foreach e 5 6 7 8 9 10
    let t0 = 20e-9 + 1e-6*$f + 62.5e-9*$e
    let tend = t0 + 62e-9
    foreach d 10 9 8 7 6 5
      meas tran vfin find v(out$d) at=$&tend
      let late = vecmax(time*(time gt t0)*(time lt tend)*(abs(v(out$d) - vfin) gt 1e-3))
      let trial_settle$d = max(trial_settle$d, (late - t0)*1e9)
    end
  end
end
let track_settle_u15_ns = track_settle10
let track_settle_u1_ns = max(track_settle6, track_settle5)
let track_settle_ns = max(max(track_settle10, track_settle9), max(max(track_settle8, track_settle7), track_settle_u1_ns))
let trial_settle_u15_ns = trial_settle10
let trial_settle_u1_ns = max(trial_settle6, trial_settle5)
let trial_settle_ns = max(max(trial_settle10, trial_settle9), max(max(trial_settle8, trial_settle7), trial_settle_u1_ns))

* trial bit to plate, both edges, 15 units and 1 unit
let vhalf = vdd_level/2
let rhalf = vref_level/2
meas tran fall15 trig v(in10) val=$&vhalf fall=1 from=1330n targ v(out10) val=$&rhalf fall=1 from=1330n
meas tran rise15 trig v(in10) val=$&vhalf rise=1 from=2330n targ v(out10) val=$&rhalf rise=1 from=2330n
meas tran fall1 trig v(in5) val=$&vhalf fall=1 from=330n targ v(out5) val=$&rhalf fall=1 from=330n
meas tran rise1 trig v(in5) val=$&vhalf rise=1 from=580n targ v(out5) val=$&rhalf rise=1 from=580n
let delay_u15_ns = max(fall15, rise15)*1e9
let delay_u1_ns = max(fall1, rise1)*1e9

* break before make
* channel currents only, so the charge that moves a plate does not count. At each instant the
* smaller of the track gate current and the current from vref or through the shared foot switch
* bounds what runs from bus to a rail.
let overlap = 0
let through = abs(@m.xd10.xtrackn.msky130_fd_pr__nfet_01v8[id] + @m.xd10.xtrackp.msky130_fd_pr__pfet_01v8[id])
let driven = abs(@m.xd10.xoutp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id])
let overlap = max(overlap, vecmax((through + driven - abs(through - driven))/2))
let through = abs(@m.xd9.xtrackn.msky130_fd_pr__nfet_01v8[id] + @m.xd9.xtrackp.msky130_fd_pr__pfet_01v8[id])
let driven = abs(@m.xd9.xoutp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id])
let overlap = max(overlap, vecmax((through + driven - abs(through - driven))/2))
let through = abs(@m.xd8.xtrackn.msky130_fd_pr__nfet_01v8[id] + @m.xd8.xtrackp.msky130_fd_pr__pfet_01v8[id])
let driven = abs(@m.xd8.xoutp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id])
let overlap = max(overlap, vecmax((through + driven - abs(through - driven))/2))
let through = abs(@m.xd7.xtrackn.msky130_fd_pr__nfet_01v8[id] + @m.xd7.xtrackp.msky130_fd_pr__pfet_01v8[id])
let driven = abs(@m.xd7.xoutp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id])
let overlap = max(overlap, vecmax((through + driven - abs(through - driven))/2))
let through = abs(@m.xd6.xtrackn.msky130_fd_pr__nfet_01v8[id] + @m.xd6.xtrackp.msky130_fd_pr__pfet_01v8[id])
let driven = abs(@m.xd6.xoutp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id])
let overlap = max(overlap, vecmax((through + driven - abs(through - driven))/2))
let through = abs(@m.xd5.xtrackn.msky130_fd_pr__nfet_01v8[id] + @m.xd5.xtrackp.msky130_fd_pr__pfet_01v8[id])
let driven = abs(@m.xd5.xoutp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xphases.xfoot_p.msky130_fd_pr__nfet_01v8[id])
let overlap = max(overlap, vecmax((through + driven - abs(through - driven))/2))
let overlap_ua = overlap*1e6

* plate and bus extremes
let plate_min_v = vecmin(v(out10))
let plate_max_v = vecmax(v(out10))
foreach d 9 8 7 6 5
  let plate_min_v = min(plate_min_v, vecmin(v(out$d)))
  let plate_max_v = max(plate_max_v, vecmax(v(out$d)))
end
let bus_min_v = vecmin(v(bus))
let bus_max_v = vecmax(v(bus))
let top_min_v = vecmin(v(top))
let top_max_v = vecmax(v(top))

* extremes over every inner node of the drivers and their sequence
let inner_min_v = vecmin(v(hold))
let inner_max_v = vecmax(v(hold))
foreach node release pass pass_b foot
  let inner_min_v = min(inner_min_v, vecmin(v($node)))
  let inner_max_v = max(inner_max_v, vecmax(v($node)))
end
foreach node track_b pull_set_b pull_set_mid pull pull_low hold_pre hold_up hold_down hold_b hold_sense pull_high_sense pull_high pull_high_b release_up pull_up pull_down pass_pre pass_up pass_down pass_buf pass_b_pre pass_b_mid pass_b_buf
  let inner_min_v = min(inner_min_v, vecmin(v(xphases.$node)))
  let inner_max_v = max(inner_max_v, vecmax(v(xphases.$node)))
end
foreach node xd10.gate xd10.gate_up xd10.gate_mid xd9.gate xd9.gate_up xd9.gate_mid xd8.gate xd8.gate_up xd8.gate_mid
  let inner_min_v = min(inner_min_v, vecmin(v($node)))
  let inner_max_v = max(inner_max_v, vecmax(v($node)))
end
foreach node xd7.gate xd7.gate_up xd7.gate_mid xd6.gate xd6.gate_up xd6.gate_mid xd5.gate xd5.gate_up xd5.gate_mid
  let inner_min_v = min(inner_min_v, vecmin(v($node)))
  let inner_max_v = max(inner_max_v, vecmax(v($node)))
end

* vdda power of the six drivers at 1 MS/s, frames 1 to 3
meas tran ivdda avg i(vvdda) from=1020n to=4020n
let power_vdda_uw = -ivdda*vdd_level*1e6

* power-down leakage of the six drivers, plates at vref over a grounded bus, then the reverse
meas tran ivdda_high avg i(vvdda) from=4300n to=4500n
meas tran ivref_high avg i(vvref) from=4300n to=4500n
meas tran ivdda_low avg i(vvdda) from=4800n to=5000n
meas tran ivref_low avg i(vvref) from=4800n to=5000n
let pd_vdda_na = max(abs(ivdda_high), abs(ivdda_low))*1e9
let pd_vref_na = max(abs(ivref_high), abs(ivref_low))*1e9

echo "track_error_mv = $&track_error_mv"
echo "track_settle_u15_ns = $&track_settle_u15_ns"
echo "track_settle_u1_ns = $&track_settle_u1_ns"
echo "track_settle_ns = $&track_settle_ns"
echo "trial_settle_u15_ns = $&trial_settle_u15_ns"
echo "trial_settle_u1_ns = $&trial_settle_u1_ns"
echo "trial_settle_ns = $&trial_settle_ns"
echo "delay_u15_ns = $&delay_u15_ns"
echo "delay_u1_ns = $&delay_u1_ns"
echo "overlap_ua = $&overlap_ua"
echo "plate_min_v = $&plate_min_v"
echo "plate_max_v = $&plate_max_v"
echo "bus_min_v = $&bus_min_v"
echo "bus_max_v = $&bus_max_v"
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "inner_min_v = $&inner_min_v"
echo "inner_max_v = $&inner_max_v"
echo "power_vdda_uw = $&power_vdda_uw"
echo "pd_vdda_na = $&pd_vdda_na"
echo "pd_vref_na = $&pd_vref_na"
quit
.endc

.end

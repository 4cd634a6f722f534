bootstrapped input switches onto the sampling buses, block bench

* supply and reference through the package
vsupply supply_pin 0 {vdd}
rsupply supply_pin supply_mid 0.5
lsupply supply_mid vdda 1n
* macro decoupling on vdda, estimate
csupply vdda 0 2p
vreference reference_pin 0 {vref}
rreference reference_pin reference_mid 0.5
lreference reference_mid vref 1n
* stand-in for the vref decap
creference vref 0 10p

* differential input, 1 kOhm a side
* -90%, +90%, -90%, -100% then a 1.2 V swing in hold, mid-scale, -90% through power-down, +90%
vsourcep sourcep 0 pwl(0 0.06 1100n 0.06 1101n 1.14 2100n 1.14 2101n 0.06 3100n 0.06 3101n 0
+ 3387.5n 0 3388.5n 1.2 4100n 1.2 4101n 0.6 4600n 0.6 4601n 0.06 105100n 0.06 105101n 1.14)
vsourcen sourcen 0 pwl(0 1.14 1100n 1.14 1101n 0.06 2100n 0.06 2101n 1.14 3100n 1.14 3101n 1.2
+ 3387.5n 1.2 3388.5n 0 4100n 0 4101n 0.6 4600n 0.6 4601n 1.14 105100n 1.14 105101n 0.06)
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

* sample from the logic, 156.25 ns each 1 us from edge 1 to half a period after edge 3, and
* 100 us of power-down before the last. The top plates are released 31.25 ns before sample falls.
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd} 256.25n {vdd} 256.45n 0
+ 1100n 0 1100.2n {vdd} 1256.25n {vdd} 1256.45n 0 2100n 0 2100.2n {vdd} 2256.25n {vdd} 2256.45n 0
+ 3100n 0 3100.2n {vdd} 3256.25n {vdd} 3256.45n 0 4100n 0 4100.2n {vdd} 4256.25n {vdd} 4256.45n 0
+ 105100n 0 105100.2n {vdd} 105256.25n {vdd} 105256.45n 0)

* switches onto the buses, each loaded by the 31 sampled units and six sampling drivers
xswitchp inp busp sample vdda 0 bootstrap_switch
xswitchn inn busn sample vdda 0 bootstrap_switch
xplatesp busp 0 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xplatesn busn 0 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
* driver junctions and bus wiring, estimate
cbusp busp 0 12f
cbusn busn 0 12f

* on-resistance meter, 10 mV across a switch tracking a slow ramp
vauxiliary auxiliary 0 {vdd}
xmeter meter_in meter_out meter_sample auxiliary 0 bootstrap_switch
vmeter_in meter_in 0 pwl(0 0 600n 0 2400n 1.2)
vmeter_out meter_out meter_in 10m
vmeter_sample meter_sample 0 pwl(0 0 500n 0 500.2n {vdd} 2500n {vdd} 2500.2n 0)

.control
save v(sample) v(sourcep) v(sourcen) v(inp) v(inn) v(busp) v(busn) v(vdda) v(vref)
save v(supply_pin) i(vsupply) i(vreference) i(vmeter_out) v(meter_in)
save v(xswitchp.gate) v(xswitchp.cap_top) v(xswitchp.cap_bottom) v(xswitchp.on_gate) v(xswitchp.clamp)
save v(xswitchn.gate) v(xswitchn.cap_top) v(xswitchn.cap_bottom) v(xswitchn.on_gate) v(xswitchn.clamp)
save v(xswitchp.sample_b) v(xswitchp.sample_delayed) v(xswitchp.late_b) v(xswitchp.late) v(xswitchp.pass_b) v(xswitchp.pass_mid) v(xswitchp.pass) v(xswitchp.bottom_on) v(xswitchp.bottom_mid) v(xswitchp.pull_on) v(xswitchp.pull_mid) v(xswitchp.release_b)
* the tracking error is a fraction of a mV on a 1.2 V plate, and the default reltol moves it by 0.3 mV
option reltol=1e-5
tran 10n 105500n

let bus = v(busp)-v(busn)
let error = bus-(v(sourcep)-v(sourcen))

* tracking error when the top plates are released, 31.25 ns before sample falls
meas tran error1 find error at=1225n
meas tran error2 find error at=2225n
meas tran error3 find error at=3225n
meas tran error5 find error at=105225n
let track_error_mv = 1000*max(max(abs(error1), abs(error2)), max(abs(error3), abs(error5)))
echo "track_error_mv = $&track_error_mv"

* largest voltage between two channel terminals of a boosted device, both sides
define most(a, b) (a+b+abs(a-b))/2
define stress(d, g, s) vecmax(most(most(abs(d-g), abs(g-s)), abs(d-s)))
let rail = v(vdda)
let stress_main = max(stress(v(busp), v(xswitchp.gate), v(inp)), stress(v(busn), v(xswitchn.gate), v(inn)))
let stress_charge = max(stress(v(xswitchp.cap_top), v(xswitchp.gate), rail), stress(v(xswitchn.cap_top), v(xswitchn.gate), rail))
let stress_connect = max(stress(v(xswitchp.gate), v(xswitchp.on_gate), v(xswitchp.cap_top)), stress(v(xswitchn.gate), v(xswitchn.on_gate), v(xswitchn.cap_top)))
let stress_follow = max(stress(v(xswitchp.on_gate), v(xswitchp.gate), v(xswitchp.cap_bottom)), stress(v(xswitchn.on_gate), v(xswitchn.gate), v(xswitchn.cap_bottom)))
let stress_protect = max(stress(v(xswitchp.gate), rail, v(xswitchp.clamp)), stress(v(xswitchn.gate), rail, v(xswitchn.clamp)))
let max_channel_v = 0
set worst_device = none
foreach device main charge connect follow protect
  let candidate = stress_$device
  if candidate > max_channel_v
    let max_channel_v = candidate
    set worst_device = $device
  end
end
echo "max_channel_v = $&max_channel_v"
echo "most stressed boosted device: $worst_device"

* extremes of the switch's other nodes, P side
let inner_min_v = vecmin(v(xswitchp.cap_bottom))
let inner_max_v = vecmax(v(xswitchp.cap_bottom))
foreach node sample_b sample_delayed late_b late pass_b pass_mid pass bottom_on bottom_mid pull_on pull_mid release_b clamp
let inner_min_v = min(inner_min_v, vecmin(v(xswitchp.$node)))
let inner_max_v = max(inner_max_v, vecmax(v(xswitchp.$node)))
end
echo "inner_min_v = $&inner_min_v"
echo "inner_max_v = $&inner_max_v"

* on-resistance over the input range
let ron = 0.01/abs(i(vmeter_out))
meas tran ron_max_ohm max ron from=610n to=2390n
meas tran ron_min_ohm min ron from=610n to=2390n

* power of both switches at 1 MS/s, and power-down current of the whole bench
let supply_power = -i(vsupply)*v(supply_pin)
meas tran supply_average avg supply_power from=1100n to=2100n
let power_uw = 1e6*supply_average
meas tran idle_supply avg i(vsupply) from=60u to=100u
meas tran idle_reference avg i(vreference) from=60u to=100u
let leakage_na = 1e9*(abs(idle_supply)+abs(idle_reference))
echo "power_uw = $&power_uw"
echo "leakage_na = $&leakage_na"

.endc
.end

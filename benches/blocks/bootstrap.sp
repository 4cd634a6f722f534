bootstrapped sampling switches and lsb reset, block bench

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

* sample from the logic, 187.5 ns tracking each 1 us, 100 us power-down before the last
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd} 287.5n {vdd} 287.7n 0
+ 1100n 0 1100.2n {vdd} 1287.5n {vdd} 1287.7n 0 2100n 0 2100.2n {vdd} 2287.5n {vdd} 2287.7n 0
+ 3100n 0 3100.2n {vdd} 3287.5n {vdd} 3287.7n 0 4100n 0 4100.2n {vdd} 4287.5n {vdd} 4287.7n 0
+ 105100n 0 105100.2n {vdd} 105287.5n {vdd} 105287.7n 0)
vsample_b sample_b 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 287.5n 0 287.7n {vdd}
+ 1100n {vdd} 1100.2n 0 1287.5n 0 1287.7n {vdd} 2100n {vdd} 2100.2n 0 2287.5n 0 2287.7n {vdd}
+ 3100n {vdd} 3100.2n 0 3287.5n 0 3287.7n {vdd} 4100n {vdd} 4100.2n 0 4287.5n 0 4287.7n {vdd}
+ 105100n {vdd} 105100.2n 0 105287.5n 0 105287.7n {vdd})

* switches
xswitchp inp inn topp sample vdda 0 bootstrap_switch
xswitchn inn inp topn sample vdda 0 bootstrap_switch

* array and comparator loads
xarrayp topp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xarrayn topn 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* comparator input and top-plate wiring, estimate
ccomparatorp topp 0 5f
ccomparatorn topn 0 5f

* lsb reset on the lsb sub-arrays
* the drives swing lsbp to 1.46 V or 0.05 V and lsbn to 1.2 V in each conversion
* and leave them there, so every reset starts from the far end of the range
xlsb lsbp lsbn sample sample_b vref vdda 0 lsb_reset
xlsbp lsbp drivep sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xlsbn lsbn driven sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vdrivep drivep 0 pwl(0 0 337.5n 0 338.5n 0.26 1337.5n 0.26 1338.5n -0.89 2337.5n -0.89 2338.5n -0.63
+ 3337.5n -0.63 3338.5n -1.78 4337.5n -1.78 4338.5n -1.52)
vdriven driven 0 pwl(0 0 337.5n 0 338.5n 1.2 1337.5n 1.2 1338.5n 2.4 2337.5n 2.4 2338.5n 3.6
+ 3337.5n 3.6 3338.5n 4.8 4337.5n 4.8 4338.5n 6)

* on-resistance meter, 10 mV across a switch tracking a slow ramp
vauxiliary auxiliary 0 {vdd}
vmid mid 0 0.6
xmeter meter_in mid meter_top meter_sample auxiliary 0 bootstrap_switch
vmeter_in meter_in 0 pwl(0 0 600n 0 2400n 1.2)
vmeter_top meter_top meter_in 10m
vmeter_sample meter_sample 0 pwl(0 0 500n 0 500.2n {vdd} 2500n {vdd} 2500.2n 0)

* top-plate capacitance meter, a switch in hold with its top ramped up and down
xprobe mid mid probe_top 0 auxiliary 0 bootstrap_switch
vprobe probe_top 0 pwl(0 0.5 300n 0.5 350n 0.7 400n 0.5)

* lsb node capacitance meter, an lsb reset in conversion with both nodes ramped the same way
xlsbprobe probe_lsbp probe_lsbn 0 auxiliary probe_reference auxiliary 0 lsb_reset
vprobe_reference probe_reference 0 {vref}
vprobe_lsbp probe_lsbp 0 pwl(0 1.1 300n 1.1 350n 1.3 400n 1.1)
vprobe_lsbn probe_lsbn 0 pwl(0 0.5 300n 0.5 350n 0.7 400n 0.5)

.control
save v(sample) v(sourcep) v(sourcen) v(inp) v(inn) v(topp) v(topn) v(vdda) v(vref) v(lsbp) v(lsbn)
save v(supply_pin) i(vsupply) i(vreference) i(vmeter_top) i(vprobe) i(vprobe_lsbp) i(vprobe_lsbn) v(meter_in)
save v(xswitchp.gate) v(xswitchp.cap_top) v(xswitchp.cap_bottom) v(xswitchp.on_gate) v(xswitchp.clamp)
save v(xswitchn.gate) v(xswitchn.cap_top) v(xswitchn.cap_bottom) v(xswitchn.on_gate) v(xswitchn.clamp)
* the hold step is a few mV on a 1.2 V plate, and the default reltol moves it by 0.3 mV
option reltol=1e-5
tran 10n 105500n

let top = v(topp)-v(topn)
let error = top-(v(sourcep)-v(sourcen))

* tracking error at the sampling instants
meas tran error1 find error at=1287.5n
meas tran error2 find error at=2287.5n
meas tran error5 find error at=105287.5n
let track_error_mv = 1000*max(abs(error1), max(abs(error2), abs(error5)))
echo "track_error_mv = $&track_error_mv"

* hold step at +90%, -90%, -100% and mid-scale, and its departure from a line through +-90%
meas tran before1 find top at=1287.5n
meas tran after1 find top at=1317.5n
meas tran before2 find top at=2287.5n
meas tran after2 find top at=2317.5n
meas tran before3 find top at=3287.5n
meas tran after3 find top at=3317.5n
meas tran before4 find top at=4287.5n
meas tran after4 find top at=4317.5n
let step1 = after1-before1
let step2 = after2-before2
let step3 = after3-before3
let step4 = after4-before4
let hold_step_mv = 1000*max(max(abs(step1), abs(step2)), max(abs(step3), abs(step4)))
let hold_step_spread_mv = 1000*(max(max(step1, step2), max(step3, step4))-min(min(step1, step2), min(step3, step4)))
let slope = (step1-step2)/2.16
let offset = (step1+step2)/2
let hold_step_nonlinearity_mv = 1000*max(abs(step4-offset), abs(step3-offset+1.2*slope))
echo "hold_step_mv = $&hold_step_mv"
echo "hold_step_spread_mv = $&hold_step_spread_mv"
echo "hold_step_nonlinearity_mv = $&hold_step_nonlinearity_mv"

* feedthrough of the 1.2 V swing, then droop over the conversion
meas tran held find top at=3382.5n
meas tran swung find top at=3437.5n
meas tran drooped find top at=4087.5n
let hold_feedthrough_mv = 1000*(swung-held)
let hold_droop_lsb = (drooped-swung)*0.8/0.65/2.34e-3
echo "hold_feedthrough_mv = $&hold_feedthrough_mv"
echo "hold_droop_lsb = $&hold_droop_lsb"

* largest voltage between two channel terminals of a boosted device, both sides
define most(a, b) (a+b+abs(a-b))/2
define stress(d, g, s) vecmax(most(most(abs(d-g), abs(g-s)), abs(d-s)))
let rail = v(vdda)
let stress_main = max(stress(v(topp), v(xswitchp.gate), v(inp)), stress(v(topn), v(xswitchn.gate), v(inn)))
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

* junction and overlap capacitance on the top plate, leakage cancelled between the ramps
meas tran rising avg i(vprobe) from=310n to=340n
meas tran falling avg i(vprobe) from=360n to=390n
let c_top_ff = 1e15*(falling-rising)/2/4e6
echo "c_top_ff = $&c_top_ff"
meas tran rising_lsbp avg i(vprobe_lsbp) from=310n to=340n
meas tran falling_lsbp avg i(vprobe_lsbp) from=360n to=390n
meas tran rising_lsbn avg i(vprobe_lsbn) from=310n to=340n
meas tran falling_lsbn avg i(vprobe_lsbn) from=360n to=390n
let c_lsb_ff = 1e15*max(falling_lsbp-rising_lsbp, falling_lsbn-rising_lsbn)/2/4e6
echo "c_lsb_ff = $&c_lsb_ff"

* on-resistance over the input range
let ron = 0.01/abs(i(vmeter_top))
meas tran ron_max_ohm max ron from=610n to=2390n
meas tran ron_min_ohm min ron from=610n to=2390n

* lsb reset, settling at the sampling instants and drift over the conversions
let resetp = v(lsbp)-v(vref)
let resetn = v(lsbn)
let lsb_reset_error = 0
let lsb_leak = 0
foreach cycle 1 2 3 4 105
  meas tran errorp find resetp at={$cycle}287.5n
  meas tran errorn find resetn at={$cycle}287.5n
  let lsb_reset_error = max(lsb_reset_error, max(abs(errorp), abs(errorn)))
end
foreach cycle 0 1 2 3
  meas tran startp find v(lsbp) at={$cycle}387.5n
  meas tran endp find v(lsbp) at={$cycle}987.5n
  meas tran startn find v(lsbn) at={$cycle}387.5n
  meas tran endn find v(lsbn) at={$cycle}987.5n
  let lsb_leak = max(lsb_leak, max(abs(endp-startp), abs(endn-startn)))
end
let lsb_reset_error_mv = 1000*lsb_reset_error
let lsb_leak_mv = 1000*lsb_leak*0.8/0.6
echo "lsb_reset_error_mv = $&lsb_reset_error_mv"
echo "lsb_leak_mv = $&lsb_leak_mv"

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

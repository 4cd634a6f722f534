comparator and output latch at 0.5 LSB, 16 MHz

* supplies, comparator and latch apart so their power reads separately
vrail rail 0 {vdd}
rsupply_cmp rail supply_cmp_r 0.5
lsupply_cmp supply_cmp_r vdda_cmp 1n
vsense_cmp vdda_cmp vdda_cmp_pin 0
rsupply_latch rail supply_latch_r 0.5
lsupply_latch supply_latch_r vdda_latch 1n
vsense_latch vdda_latch vdda_latch_pin 0

* clock and compare enable
* en is high for the 11 decisions of a conversion (cycles 0 to 10 and 16 to 26) and changes only
* while clk is low. It stays low from 1690 ns, and the last 500 ns read the leakage with clk running.
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd} 690n {vdd} 690.2n 0 1005n 0 1005.2n {vdd} 1690n {vdd} 1690.2n 0)
ren en_src en 50

* inputs: 0.6 V common mode, +/-0.585 mV a side, the sign flips before every decision
vsign sign 0 pwl(
+ 0 1 62.5n 1 63.5n -1 125n -1 126n 1 187.5n 1 188.5n -1 250n -1 251n 1 312.5n 1 313.5n -1 375n -1
+ 376n 1 437.5n 1 438.5n -1 500n -1 501n 1 562.5n 1 563.5n -1 625n -1 626n 1 1000n 1 1001n -1
+ 1062.5n -1 1063.5n 1 1125n 1 1126n -1 1187.5n -1 1188.5n 1 1250n 1 1251n -1 1312.5n -1 1313.5n 1
+ 1375n 1 1376n -1 1437.5n -1 1438.5n 1 1500n 1 1501n -1 1562.5n -1 1563.5n 1 1625n 1 1626n -1)
vcm cm 0 0.6
einp src_p cm sign 0 0.585m
einn src_n cm sign 0 -0.585m
vac_p src_p drive_p dc 0 ac 1 $ drive for the input capacitance
rin_p drive_p top_p 1k
rin_n src_n top_n 1k
carray_p top_p 0 290f
carray_n top_n 0 290f
vpin_p top_p pin_p 0

* device under test
xcmp pin_p top_n clk en outp outn vdda_cmp_pin 0 comparator
xlatch outp outn q qb vdda_latch_pin 0 output_latch
cq q 0 5f $ estimated wire load to the logic
.ic v(q)=0
aq [q] [q_logic] q_bridge
.model q_bridge adc_bridge(in_low=0.6 in_high=1.2)

* kickback copy: floating 290 fF plates at a fixed +0.585 mV, fed apart so it stays out of the power
vrail_kick rail_kick 0 {vdd}
rbias_p bias_p kick_p 1g
rbias_n bias_n kick_n 1g
vbias_p bias_p 0 0.600585
vbias_n bias_n 0 0.599415
ckick_p kick_p 0 290f
ckick_n kick_n 0 290f
xkick kick_p kick_n clk en kick_outp kick_outn rail_kick 0 comparator
xkick_latch kick_outp kick_outn kick_q kick_qb rail_kick 0 output_latch
ckick_q kick_q 0 5f

.save v(rail) v(clk) v(q) v(qb) v(outp) v(outn) v(kick_p) v(kick_n) i(vsense_cmp) i(vsense_latch)
.save v(xcmp.gate) v(xcmp.tail) v(xcmp.intp) v(xcmp.intn) v(pin_p) i(vpin_p)

.control
tran 20p 2500n 0 50p
let supply = v(rail)[0]
let half = supply/2
let settled_high = 0.9*supply
let settled_low = 0.1*supply

* delay to q settled and the decision it holds at the end of each high half
let worst = 0
let wrong = 0
let j = 0
while j < 22
  let k = j + 5*floor(j/11)
  let edge = k + 1
  meas tran tclk when v(clk)=$&half rise=$&edge
  let tsample = tclk + 30n
  meas tran qend find v(q) at=$&tsample
  if j - 2*floor(j/2) = 0
    meas tran tq when v(q)=$&settled_high rise=1 td=$&tclk
    if qend < half
      let wrong = wrong + 1
    end
  else
    meas tran tq when v(q)=$&settled_low fall=1 td=$&tclk
    if qend > half
      let wrong = wrong + 1
    end
  end
  let delay = tq - tclk
  if delay > worst
    let worst = delay
  end
  let j = j + 1
end

* power over the second conversion, 1 us, and leakage with en low
meas tran icmp avg i(vsense_cmp) from=1000n to=2000n
meas tran ilatch avg i(vsense_latch) from=1000n to=2000n
meas tran ileak_cmp avg i(vsense_cmp) from=2000n to=2500n
meas tran ileak_latch avg i(vsense_latch) from=2000n to=2500n

* kickback on the floating plates, first decision and drift over ten
let kick_diff = v(kick_p) - v(kick_n)
meas tran diff_before find kick_diff at=19n
meas tran diff_high max kick_diff from=20n to=51n
meas tran diff_low min kick_diff from=20n to=51n
meas tran diff_after find kick_diff at=645n

* node range of the comparator and latch
let nodes_max = vecmax(v(outp))
let nodes_min = vecmin(v(outp))
foreach node v(outn) v(q) v(qb) v(xcmp.gate) v(xcmp.tail) v(xcmp.intp) v(xcmp.intn)
  let top = vecmax($node)
  let bottom = vecmin($node)
  if top > nodes_max
    let nodes_max = top
  end
  if bottom < nodes_min
    let nodes_min = bottom
  end
end

let delay_ns = worst*1e9
let wrong_decisions = wrong
let power_uw = icmp*supply*1e6
let latch_power_uw = ilatch*supply*1e6
let leakage_na = (ileak_cmp + ileak_latch)*1e9
let kick_up = diff_high - diff_before
let kick_down = diff_before - diff_low
let kickback_mv = 1e3*kick_up
if kick_down > kick_up
  let kickback_mv = 1e3*kick_down
end
let kickback_drift_uv = 1e6*(diff_after - diff_before)/10
let node_max_v = nodes_max
let node_min_v = nodes_min
print delay_ns wrong_decisions power_uw latch_power_uw leakage_na kickback_mv kickback_drift_uv node_max_v node_min_v

* input capacitance at one top plate, comparator in reset (clk and en low at the operating point)
ac lin 1 1meg 1meg
let cin_ff = 1e15*imag(i(vpin_p)/v(pin_p))/(2*pi*1e6)
print cin_ff
.endc
.end

comparator input-referred offset, slow differential ramps up and down at 16 MHz

vrail rail 0 {vdd}
rsupply rail supply_r 0.5
lsupply supply_r vdda 1n

* clock with en high throughout
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}

* differential ramp of 0.5 mV a period, -30 mV to +30 mV and back, on a 0.6 V common mode
vramp ramp 0 pwl(0 -30m 100n -30m 7600n 30m 7700n 30m 15200n -30m)
vcm cm 0 0.6
einp src_p cm ramp 0 0.5
einn src_n cm ramp 0 -0.5
rin_p src_p top_p 1k
rin_n src_n top_n 1k
carray_p top_p 0 290f
carray_n top_n 0 290f

xcmp top_p top_n clk en outp outn vdda 0 comparator
xlatch outp outn q qb vdda 0 output_latch
cq q 0 5f $ estimated wire load to the logic

.save v(q) v(ramp) v(rail)
.tran 0.1n 15300n 0 0.5n

.control
run
let half = v(rail)[0]/2
meas tran tup when v(q)=$&half rise=1 td=100n
meas tran tdown when v(q)=$&half fall=1 td=7700n
meas tran vup find v(ramp) at=$&tup
meas tran vdown find v(ramp) at=$&tdown
let offset_mv = 500*(vup + vdown)
let hysteresis_mv = 1000*(vup - vdown)
print offset_mv hysteresis_mv
quit
.endc
.end

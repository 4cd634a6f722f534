comparator trip point from one slow differential ramp at 16 MHz, wide enough for a pair far off balance

vrail rail 0 {vdd}
rsupply rail supply_r 0.5
lsupply supply_r vdda 1n

vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
ven en 0 {vdd}

* 4 mV a period from -400 mV to +400 mV, wide enough for a pair that is far off balance
vramp ramp 0 pwl(0 -400m 100n -400m 12600n 400m)
vcm cm 0 0.6
einp src_p cm ramp 0 0.5
einn src_n cm ramp 0 -0.5
rin_p src_p top_p 1k
rin_n src_n top_n 1k
carray_p top_p 0 290f
carray_n top_n 0 290f

xcmp top_p top_n clk en outp outn vdda 0 comparator
xlatch outp outn q qb vdda 0 output_latch
cq q 0 5f

.save v(q) v(ramp) v(rail)
.tran 0.1n 12700n 0 0.5n

.control
run
let half = v(rail)[0]/2
meas tran tup when v(q)=$&half rise=1 td=100n
meas tran vup find v(ramp) at=$&tup
let trip_mv = 1000*vup
print trip_mv
quit
.endc
.end

ANIDI dc inputs: eight points across full scale, a dither pair and overrange at both ends
.include $ROOT/spice/anidi_core.sp
.include $ROOT/benches/converter.sp

* eight inputs from -1.195 V to +1.195 V differential, 2 LSB inside each end of full scale
.param tfirst=218.85n tframe=1u lead=50n
.param fa=0.25 f0=-0.995833 f1=-0.711310 f2=-0.426786 f3=-0.142262 f4=0.142262 f5=0.426786 f6=0.711310 f7=0.995833
.csparam half={vdd/2}
.csparam frames=13

.include $ROOT/benches/supplies.inc

* clock 16 MHz with 0.2 ns edges, and a reset pulse released before the third falling edge
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 50n 0 51n {vdd})
vpd pd 0 0

* input as a fraction of full scale, changed after each VALID, 1 kOhm a side
* frames: warm-up, A, three points, A again, five points, -105%, +105%. The LFSR gives
* frames 1 and 5 dithers of 0 and 3.5 LSB.
vfrac frac 0 pwl(0 {f0}
+ {tfirst+1*tframe-lead} {f0} {tfirst+1*tframe-lead+1n} {fa}
+ {tfirst+2*tframe-lead} {fa} {tfirst+2*tframe-lead+1n} {f0}
+ {tfirst+3*tframe-lead} {f0} {tfirst+3*tframe-lead+1n} {f1}
+ {tfirst+4*tframe-lead} {f1} {tfirst+4*tframe-lead+1n} {f2}
+ {tfirst+5*tframe-lead} {f2} {tfirst+5*tframe-lead+1n} {fa}
+ {tfirst+6*tframe-lead} {fa} {tfirst+6*tframe-lead+1n} {f3}
+ {tfirst+7*tframe-lead} {f3} {tfirst+7*tframe-lead+1n} {f4}
+ {tfirst+8*tframe-lead} {f4} {tfirst+8*tframe-lead+1n} {f5}
+ {tfirst+9*tframe-lead} {f5} {tfirst+9*tframe-lead+1n} {f6}
+ {tfirst+10*tframe-lead} {f6} {tfirst+10*tframe-lead+1n} {f7}
+ {tfirst+11*tframe-lead} {f7} {tfirst+11*tframe-lead+1n} -1.05
+ {tfirst+12*tframe-lead} -1.05 {tfirst+12*tframe-lead+1n} 1.05)
bsource_p source_p 0 v={vref/2}+{vref/2}*v(frac)
bsource_n source_n 0 v={vref/2}-{vref/2}*v(frac)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

xadc vinp vinn vref vdda vddd 0 clk rst_n pd valid
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 dither0 dither1 dither2 anidi

.include $ROOT/benches/node_extremes.inc

.save v(valid) v(vinp) v(vinn) v(xadc.track)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9) v(raw10)
+ v(dither0) v(dither1) v(dither2)
+ v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.xcore.lsb_p) v(xadc.xcore.lsb_n)
* At the default reltol of 1e-3 a decision up to 0.57 mV from balance came out against the sign of
* the top plates, so the model and the transistors parted on the solver, not on the circuit.
.option reltol=2e-4
.tran 0.1n 13.25u 0 1n

.control
run
.endc
.include $ROOT/benches/read_codes.inc
.end

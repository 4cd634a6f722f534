ANIDI wake-up: power-down mid-frame, clock stopped, input stepped from -90% to +90%, first code after release
.include $ROOT/spice/anidi_core.sp
.include $ROOT/benches/converter.sp

* power-down enters in frame 3, the clock stops two periods later (in a low phase) and restarts 1 us before release
.param tfirst=218.85n tsleep={tfirst+3.52u} tstop_clock={tsleep+125n} tstep={tsleep+50u}
.param twake={tsleep+100u} tstart_clock={twake-1u}
.param tquiet_start={tstop_clock+1u} tquiet_end={tstart_clock-100n}
.csparam half={vdd/2}
.csparam frames=8

.include $ROOT/benches/supplies.inc

* clock in two trains, so that no source edge falls in the power-down
.param period=62.5n pulses={floor(tstop_clock/period)+1} tresume={ceil(tstart_clock/period)*period}
vclkfirst clk clksecond pulse(0 {vdd} 0 0.2n 0.2n 31.05n {period} {pulses})
vclksecond clksecond 0 pulse(0 {vdd} {tresume} 0.2n 0.2n 31.05n {period})
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 50n 0 51n {vdd})
vpd pd 0 pwl(0 0 {tsleep} 0 {tsleep+1n} {vdd} {twake} {vdd} {twake+1n} 0)

vfrac frac 0 pwl(0 -0.9 {tstep} -0.9 {tstep+1n} 0.9)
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
.include $ROOT/benches/step_limit.inc
.tran 0.1n {twake+5.5u} 0 20n

.control
run
.endc
.include $ROOT/benches/read_codes.inc
.end

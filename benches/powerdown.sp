ANIDI power-down current: VDDA and VREF with the clock stopped
.include $ROOT/spice/anidi_core.sp
.include $ROOT/benches/converter.sp

* power-down enters mid-frame after two conversions; the clock stops two periods later
.param tfirst=218.85n tsleep={tfirst+2.52u} tstop_clock={tsleep+125n}
.param tquiet_start={tstop_clock+1u} tquiet_end={tsleep+31u}
.include $ROOT/benches/supplies.inc

* the clock's last pulse ends before it stops, so that no source edge falls in the power-down
.param period=62.5n pulses={floor(tstop_clock/period)+1}
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n {period} {pulses})
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 50n 0 51n {vdd})
vpd pd 0 pwl(0 0 {tsleep} 0 {tsleep+1n} {vdd})

vsource_p source_p 0 {vref/2+0.3}
vsource_n source_n 0 {vref/2-0.3}
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

xadc vinp vinn vref vdda vddd 0 clk rst_n pd valid
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 dither0 dither1 dither2 anidi

* 10 us average, 20 us after entry
.meas tran analog_current avg i(vsupply_a) from={tsleep+20u} to={tsleep+30u}
.meas tran reference_current avg i(vreference) from={tsleep+20u} to={tsleep+30u}
.meas tran current_ua param='(abs(analog_current)+abs(reference_current))*1e6'
.meas tran vdda_ua param='-analog_current*1e6'
.meas tran vref_ua param='-reference_current*1e6'

.save i(vsupply_a) i(vreference)
.include $ROOT/benches/step_limit.inc
.tran 0.1n {tsleep+30u} 0 20n
.control
run
quit
.endc
.end

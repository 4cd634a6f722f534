ANIDI conversion power: VDDA and VREF over four conversions at 1 MS/s, logic excluded
.include $ROOT/spice/anidi_core.sp
.include $ROOT/benches/converter.sp

.param tfirst=218.85n fin={13/32*1e6} amplitude={0.8913*vref}
.include $ROOT/benches/supplies.inc

vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 50n 0 51n {vdd})
vpd pd 0 0

vsource_p source_p 0 sin({vref/2} {amplitude/2} {fin} 0 0 17)
vsource_n source_n 0 sin({vref/2} {amplitude/2} {fin} 0 0 197)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

xadc vinp vinn vref vdda vddd 0 clk rst_n pd valid
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 dither0 dither1 dither2 anidi

* frames 1 to 4, after a warm-up frame; the logic draws from neither source
.meas tran analog_current avg i(vsupply_a) from={tfirst+1u} to={tfirst+5u}
.meas tran reference_current avg i(vreference) from={tfirst+1u} to={tfirst+5u}
.meas tran power_uw param='(-analog_current*vdd+abs(reference_current)*vref)*1e6'
.meas tran vdda_uw param='-analog_current*vdd*1e6'
.meas tran vref_uw param='-reference_current*vref*1e6'

.save i(vsupply_a) i(vreference) v(valid)
.tran 0.1n {tfirst+5u} 0 1n
.control
run
quit
.endc
.end

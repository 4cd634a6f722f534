ANIDI sine burst: 32 coherent conversions of a -1 dBFS sine at 1 MS/s
.include $ROOT/spice/anidi_core.sp
.include $ROOT/benches/converter.sp

* 13 cycles in 32 conversions, -1 dBFS of the 2.4 Vpp full scale
.param fin={13/32*1e6} amplitude={0.8913*vref}
.csparam half={vdd/2}
.csparam frames=33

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

.save v(valid) v(vinp) v(vinn) v(xadc.track)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9) v(raw10)
+ v(dither0) v(dither1) v(dither2)
+ v(xadc.xcore.top_p) v(xadc.xcore.top_n)
.tran 0.1n 33.25u 0 1n

.control
run
.endc
.include $ROOT/benches/read_codes.inc
.end

comparator input-referred noise, .noise estimate at the integration operating point

* klu breaks .noise
.option sparse

vrail rail 0 {vdd}
rsupply rail supply_r 0.5
lsupply supply_r vdda 1n

* held copy: clk and en high, outputs held at their reset level (0 V) by the sensing sources, so the
* integration nodes settle where the cross-coupled PMOS just takes the tail current. The inputs
* have no source resistance, so only the comparator's own noise is read.
vcm cm 0 0.6
vdiff inp cm dc 0 ac 1
vcm_n inn cm 0
xhold inp inn vdda vdda outp outn vdda 0 comparator
vhold_p outp 0 0
vhold_n outn 0 0
hsense_p sense_p 0 vhold_p 1k
hsense_n sense_n 0 vhold_n 1k

* clocked copy for the integration time
vclk clk_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50
vfree_p free_src_p 0 0.600585
vfree_n free_src_n 0 0.599415
rfree_p free_src_p free_p 1k
rfree_n free_src_n free_n 1k
cfree_p free_p 0 290f
cfree_n free_n 0 290f
xfree free_p free_n clk vdda free_outp free_outn vdda 0 comparator
xfree_latch free_outp free_outn free_q free_qb vdda 0 output_latch
cfree_q free_q 0 5f

.control
op
let held_level = v(xhold.intp)
set level = "$&held_level"

* integration time T: gate low to the integration node at the held level
tran 5p 12n
let half = v(rail)[0]/2
meas tran tstart when v(xfree.gate)=$&half fall=1
meas tran tend when v(xfree.intp)=$level rise=1
let integration = tend - tstart
let bandwidth = 1/(2*integration)
let integration_ns = 1e9*integration
let bandwidth_mhz = 1e-6*bandwidth
let held_level_v = $level
print integration_ns bandwidth_mhz held_level_v

* a window of length T passes white noise over 1/(2 T). Gain after the cross pair takes over is
* left out, so the estimate errs high. Below 1 kHz the drift reads as offset.
noise v(sense_p,sense_n) vdiff dec 50 1k $&bandwidth
let noise_mv = 1e3*inoise_total
echo "comparator noise: a .noise estimate, not a transient, of the held comparator over its integration bandwidth"
print noise_mv
.endc
.end

* converter for the benches: the analog core with the SAR logic in d_cosim
* raw0 to raw10 are the P-side trial bits, which hold the raw code while VALID is high
.subckt anidi vinp vinn vref vdda vddd vss clk rst_n pd valid
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 dither0 dither1 dither2

xcore vinp vinn vref vdda vss clk en sample track
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 q qb anidi_core

* logic inputs
ainputs [clk rst_n pd q] [lclk lrst_n lpd ldecision] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p)

* sequencer and LFSR; the vector order is most significant bit first
alogic [ldecision lpd lrst_n lclk]
+ [ltp10 ltp9 ltp8 ltp7 ltp6 ltp5 ltp4 ltp3 ltp2 ltp1 ltp0
+ ltn10 ltn9 ltn8 ltn7 ltn6 ltn5 ltn4 ltn3 ltn2 ltn1 ltn0
+ lsample ltrack len lvalid ldither2 ldither1 ldither0] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/anidi_cosim.so" delay=300p

* logic outputs at the VDDA level with 0.2 ns edges
aoutputs [ltp10 ltp9 ltp8 ltp7 ltp6 ltp5 ltp4 ltp3 ltp2 ltp1 ltp0
+ ltn10 ltn9 ltn8 ltn7 ltn6 ltn5 ltn4 ltn3 ltn2 ltn1 ltn0 lsample ltrack len
+ lvalid ldither2 ldither1 ldither0]
+ [raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 sample track en
+ valid dither2 dither1 dither0] to_core
.model to_core dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.ends anidi

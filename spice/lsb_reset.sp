.subckt lsb_reset lsbp lsbn sample sample_b vref vdda vss

* p side to vref
* the well goes on vdda because lsbp rises to 1.46 V in conversion, above vref
xresetp lsbp sample_b vref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only 1.2 V of drive, settles 290 fF from 0.05 V in 100 ns at ss_cold

* n side to ground
xresetn lsbn sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 kOhm into 290 fF, l=0.25 for leakage

.ends lsb_reset

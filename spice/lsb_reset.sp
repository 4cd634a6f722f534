.subckt lsb_reset lsbp lsbn sample sample_b vref vdda vss

* p side to vref, well on vdda because lsbp rises above vref
xresetp lsbp sample_b vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n side to ground
xresetn lsbn sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lsb_reset

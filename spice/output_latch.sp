.subckt output_latch inp inn q qb vdda vss

* nor sr latch: both inputs sit low while the comparator resets, so it holds
* set side, qb = nor(inp, q)
xqb_set_p qb_stack inp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 0.3 ns rise (tt); 0.18 um for ff_hot leakage
xqb_hold_p qb q qb_stack vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 0.3 ns rise (tt); 0.18 um for ff_hot leakage
xqb_set_n qb inp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the comparator
xqb_hold_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* reset side, q = nor(inn, qb)
xq_reset_p q_stack inn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, q rises in 0.3 ns into 5 fF (tt)
xq_hold_p q qb q_stack vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, q rises in 0.3 ns into 5 fF (tt)
xq_reset_n q inn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the comparator
xq_hold_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* the cross connections carry their wire load on purpose. A falling q or input edge couples through
* the gate overlap into the other output as it starts to rise, and without it qb dips to -0.1 V at ss_cold.
cq q vss 2f $ estimated wire load, cross connection
cqb qb vss 2f $ estimated wire load, cross connection

.ends output_latch

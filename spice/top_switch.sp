.subckt top_switch topp topn lsbp lsbn vcm vref track vdda vss

* inverted control for the lsb switches
xtrack_bn track_b track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lsb switches on 0.1 ns after track rises
xtrack_bp track_b track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down, 0.25 um for leakage

* top plates to vcm
* both switches are gated by track itself, so they open on the same edge and inject the same charge.
* The width is set by the 1.2 V jump of the bottom plates while tracking, not by settling: the
* switch must carry the plate current so that the far plate stays above -0.1 V.
xtopp topp track vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.08 ps=2.16 $ two fingers, topp on the shared drain; the jump takes topp to 0.10 V at ss_cold
xtopn topn track vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.08 ps=2.16 $ copy of xtopp

* lsb nodes to vref
* the wells go on vdda because an lsb node rises to 1.46 V in conversion, above vref
xlsbp lsbp track_b vref vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.305 pd=4.16 ps=6.74 $ four fingers, lsbp on the two drains; 31 lsb units rising in 1 ns take it to 1.61 V at ss_cold
xlsbn lsbn track_b vref vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.305 pd=4.16 ps=6.74 $ copy of xlsbp

* estimated wire loads
ctrack track vss 1f $ track from the cell edge to both nmos gates, about 10 um
ctrack_b track_b vss 1f $ inverter to both pmos gates, about 10 um
cvcm vcm vss 1f $ vcm strap between the two nmos, about 10 um
cvref vref vss 1f $ vref strap between the two pmos, about 10 um

.ends top_switch

.subckt vdda_decap vdda vss

* direct nmos capacitance
xdirect vss vdda vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=13 $ 5 pF next to the comparator and drivers

* damping branch, 40 pF behind 9 Ohm for a damping factor near 1 against 1 nH
xdamp vdda damp sky130_fd_pr__res_generic_po w=5.4 l=1 $ 8.3 to 9.9 Ohm over the corners
xbulk vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=103 $ 40 pF

.ends vdda_decap

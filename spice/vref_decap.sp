.subckt vref_decap vref vss

* direct nmos capacitance, 26 fingers of 10 x 5 um
xdirect vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=26 $ 10 pF, the first charge of each DAC step

* damping branch
* the package's 1 nH against the direct capacitance alone rings near 1.6 GHz. 60 pF behind
* 7 Ohm takes the damping factor to about 0.9 with the 0.5 Ohm of the package.
xdamp vref damp sky130_fd_pr__res_generic_po w=7 l=1 $ 6.4 to 7.6 Ohm over the corners
xbulk vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=155 $ 60 pF

.ends vref_decap

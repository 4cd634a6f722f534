.subckt vref_decap vref vss

* nmos in inversion, 40 fingers of 10 x 5 um, 15.5 pF
* the package's 1 nH and 0.5 Ohm ring out with 4 ns whatever the capacitance, so the size only
* sets the first dip, 14 mV peak to peak at ff_hot, which is below 1 uV by the decision.
xcap vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40

.ends vref_decap

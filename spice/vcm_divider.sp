.subckt vcm_divider vref vcm vss

* upper half, 8 bars of 212 um
* 3.4 MOhm in all (tt), so the divider draws 0.39 uA at ff_hot, where res low outweighs the
* positive temperature coefficient
xupper1 vref upper1 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=212
xupper8 upper7 vcm vss sky130_fd_pr__res_high_po w=0.35 l=212

* lower half, interleaved with the upper bars
xlower1 vcm lower1 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower6 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower7 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=212
xlower8 lower7 vss vss sky130_fd_pr__res_high_po w=0.35 l=212

* decoupling, 10 fingers of 10 x 5 um
* the kit models no gate current, so a simulated divider current leaves out the leakage of this gate
xcap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 3.0 pF at ss_cold, where 0.6 V is barely above threshold, to 3.5 pF at ff_hot

* estimated wire loads
cvcm vcm vss 2f $ vcm from the divider to the top switches, about 100 um of met2

.ends vcm_divider

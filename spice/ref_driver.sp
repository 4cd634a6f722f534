.subckt ref_driver in out vref vdda vss units=1
.param wp={max(0.42, 0.6*units)} wn={max(0.42, 0.2*units)}

* gate drive, fast to fall and slow to rise
* a set bit puts the plate at vref. The slow rise holds the output nmos off for up to 3 ns,
* so plates going to vref move first and plates going to ground follow. Without it a plate on
* its way up is still weakly held when the falling plates pull top or lsb down, and is dragged
* to -0.3 V.
xgaten gate in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, output nmos off 0.2 to 0.4 ns after the input
xgatep gate in vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 um long, gate rise 0.5 ns with 1 unit to 4.8 ns with 15 (ss_cold)

* output stage between vref and vss
* the pmos well is on vdda because a plate can be pushed above vref for a few ns.
xoutp out gate vref vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 0.6 um a unit, 0.3 ns per unit load at ss_cold
xoutn out gate vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 0.2 um a unit, 40 ps per unit load, holds a plate within 60 mV of ground

.ends ref_driver

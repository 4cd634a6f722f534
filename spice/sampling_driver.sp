.subckt sampling_driver in hold release pass pass_b foot bus out vref vdda vss units=1
.param wtn={max(0.42, 0.15*units)} wtp={max(0.42, 1.0*units)} wp={max(0.42, 0.6*units)} wn={max(0.42, 0.2*units)}

* track gate
xtrackn out pass bus vss sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={0.29*wtn} as={0.29*wtn} pd={2*wtn+0.58} ps={2*wtn+0.58} $ 0.15 um a unit, its channel charge takes bus and plates to -60 mV at track fall
xtrackp out pass_b bus vdda sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={0.29*wtp} as={0.29*wtp} pd={2*wtp+0.58} ps={2*wtp+0.58} $ 1 um a unit, carries the top of the range

* gate = nand(in, hold), fast to fall and slow to rise
* in high sends the plate to vref. The slow rise holds the output nmos off for a few ns, so
* plates going to vref move first and plates going to ground follow, as in ref_driver.
* hold low raises the gate at once and releases the plate onto the shared foot while tracking.
* a plate whose bit is low floats from hold rise until the foot is grounded, and the plates going
* to vref lift it through the top plate, so release low holds its gate firmly until then.
xgate_hold gate hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgatep gate in gate_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xgate_slow gate_up vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 2 um long, as ref_driver's gate rise
xgate_firm gate_up release vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series with xgatep, so a high bit never fights it
xgaten_hold gate hold gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; hold is static through the conversion, so it sits next to gate
xgaten gate_mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output stage between vref and the shared foot
xoutp out gate vref vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ as ref_driver, 0.6 um a unit, well on vdda
xoutn out gate foot vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 0.2 um a unit, narrow because its channel couples a falling gate into the plate

* gate_up load
* a rising bit turns xgatep off and its channel charge lifted gate_up 0.1 V above vdda at ff_hot
xcup gate_up vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 4 fF

* estimated wire loads
cgate gate vss 2f

.ends sampling_driver

.subckt sampling_driver in track bus out vref vdda vss units=1
.param wtn={max(0.42, 0.15*units)} wtp={max(0.42, 1.0*units)} wp={max(0.42, 0.6*units)} wn={max(0.42, 0.2*units)}
.param wpull={max(1.26, 1.0*units)} lslow={max(4, 16/units)}

* track gate
xtrackn out pass bus vss sky130_fd_pr__nfet_01v8 w={wtn} l=0.15 ad={0.29*wtn} as={0.29*wtn} pd={2*wtn+0.58} ps={2*wtn+0.58} $ 0.15 um a unit, its charge takes bus and plates to -60 mV at track fall
xtrackp out pass_b bus vdda sky130_fd_pr__pfet_01v8 w={wtp} l=0.15 ad={0.29*wtp} as={0.29*wtp} pd={2*wtp+0.58} ps={2*wtp+0.58} $ 1 um a unit, carries the top of the range

* output stage between vref and vss
xoutp out gate vref vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ as ref_driver, 0.6 um a unit, well on vdda
xoutn out gate foot vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 0.2 um a unit, narrow because its channel couples a falling gate into the plate
xpull foot pull vss vss sky130_fd_pr__nfet_01v8 w={wpull} l=0.15 ad={0.29*wpull} as={0.29*wpull} pd={2*wpull+0.58} ps={2*wpull+0.58} $ 1 um a unit, on through the whole conversion, the stack is close to ref_driver's 0.2 um

* drive = nor(track, pass)
* drive and the track gate are interlocked, so the output stage waits for the track gate to open
* and the track gate waits for the output stage to let go. A short through one driver would tie
* the shared bus and every other plate to a rail.
xdrive_p1 drive_mid track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 0.25 um for leakage
xdrive_p2 drive pass drive_mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 0.25 um for leakage
xdrive_n1 drive track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdrive_n2 drive pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdrive_bp drive_b drive vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xdrive_bn drive_b drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pull, slow on both edges
* the slow rise lets plates going to vref leave before xpull joins a plate to ground. The slow fall
* at track rise sends the channel charge of xpull to ground rather than to the plate, and holds
* every plate for 1 ns or more, so the start code that arrives with track has moved the top plate
* and let it recover before any plate floats.
xpull_slowp pull_up vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 4 um long
xpull_p pull drive_b pull_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpull_n pull drive_b pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpull_slown pull_down vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lslow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 16 um long for one unit, 4 um from four units
xpull_fast pull_down pull_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, takes pull from about 0.6 V to ground once pull_b rises
xpull_bp pull_b pull vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pull_b waits for pull below about 0.6 V, 0.84 um holds pull_b against xhold_n2
xpull_bn pull_b pull vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, pull_b waits for pull below about 0.6 V

* hold = nand(drive_b, pull_b)
* at track rise gate may rise only once xpull is off. Otherwise a plate at vref is pulled toward
* ground for a few ns and drags its neighbours below ground through the top plate.
* drive_b falls first at track fall, so its device sits next to vss and hold_mid charges up before
* it floats. The other order left hold_mid at ground and pull_b kicked it to -0.16 V.
xhold_p1 hold drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise at track fall
xhold_p2 hold pull_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_n1 hold_mid drive_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xhold_n2 hold pull_b hold_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its channel follows hold at track fall and couples into pull_b
xhold_bp hold_b hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xhold_bn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* gate = nand(in, hold), fast to fall and slow to rise
* in high sends the plate to vref, the reverse of ref_driver. The slow rise keeps the output nmos
* off for a few ns, so plates going to vref move first and plates going to ground follow.
* The 2 um device is always on and sits in series with a short switch, so it adds no Miller
* coupling from in to gate.
xgate_slow gate_up vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 2 um long, as ref_driver's gate rise
xgatep gate in gate_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 fF on the logic
xgate_release gate hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its overlap lifts a high gate as hold rises
xgaten_hold gate hold gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xgaten gate_mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width

* close_b = nand(gate, track, hold_b)
* gate toggles through the conversion, so its device sits next to close_b, which is held high
* then. In the middle of the stack it pulled the floating inner nodes to -0.5 V.
xclose_p1 close_b track vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a faster close_b kicked pass to 2 V
xclose_p2 close_b hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, its channel charge lifted a released close_b to 2.03 V before gate rose
xclose_n1 close_b gate close_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
xclose_n2 close_mid1 hold_b close_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
xclose_n3 close_mid2 track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three

* pass, then pass_b = nand(track, pass)
* the nmos of the track gate closes first and opens last. A plate at ground floats until the nmos
* conducts, and the falling pmos gate alone pushed it to -85 mV.
xpassp pass close_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpassn pass close_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall, the nor waits on it
xpass_bp1 pass_b track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the pmos one stage before the nmos
xpass_bp2 pass_b pass vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpass_bn1 pass_b pass pass_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its channel charges pass_mid at track fall and lifted pass to 2.03 V at 0.84 um
xpass_bn2 pass_mid track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width

* foot load
* foot floats whenever xoutn is off and xpull switches, and at track fall the falling gate
* injects into it through xoutn. The capacitor keeps those kicks above -0.1 V.
xcfoot foot vss sky130_fd_pr__cap_mim_m3_1 w={max(1.4, sqrt(units))} l={max(1.4, sqrt(units))} $ about 2 fF a unit, 4 fF for one unit

* estimated wire loads
cgate gate vss {units > 8 ? 2e-15 : 3e-15} $ 3 fF below 9 units, a floating plate kicked gate to 1.994 V through xoutn at ff_hot with 2 fF
cpass pass vss 1f
cpass_b pass_b vss 1f
cclose_b close_b vss 2f
cdrive drive vss 1f
cdrive_b drive_b vss 1f
cpull pull vss 1f
cpull_b pull_b vss 1f
chold hold vss 1f
chold_b hold_b vss 3f $ 1 fF let hold_b reach 1.83 V at ss_cold

.ends sampling_driver

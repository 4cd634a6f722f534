.subckt sampling_phases track hold release pass pass_b foot_p foot_n vdda vss

* every step starts from the driven net of the step before, so it waits for the loaded edge

* track_b
xtrack_bp track_b track vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, the edge of track overshoots track_b through the overlap
xtrack_bn track_b track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pull_set_b = nand(track_b, hold)
xpull_set_p1 pull_set_b track_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ its overlap kicks pull_set_b as track_b rises, and it lifts pull_set_mid as track_b falls
xpull_set_p2 pull_set_b hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpull_set_n1 pull_set_b hold pull_set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpull_set_n2 pull_set_mid track_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its overlap kicks pull_set_mid as track_b falls

* pull, slow on both edges
* pull falls first at track rise and rises last at track fall.
* the slow rise lets plates going to vref leave before the foot joins the others to ground.
* the slow fall at track rise sends the channel charge of the foot switches to ground, not to the plates.
* the long devices are always on and sit next to pull, so the edges of pull_set_b reach pull only
* through them.
xpull_p pull_up pull_set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, for little channel charge into pull_up as it turns off
xpull_slow_p pull vss pull_up vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, 3 um long, about 1 ns into the foot switches; its channel holds pull_up
xpull_slow_n pull vdda pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 3 um long, about 1 ns into the foot switches
xpull_n pull_down pull_set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pull_low, high once pull is below about 0.5 V
xpull_low_p pull_low pull vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, so the threshold sits low, and holds pull_low against the rise of hold_pre
xpull_low_n pull_low pull vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ strong, so the threshold sits low

* hold = not(pass or (track and pull_low)), then two inverters
* hold falls once pull is low at track rise, and rises once pass is low at track fall.
* pull_low sits next to hold_pre, which has risen by the time pull_low falls, so the inner node
* never floats near ground when a gate falls
xhold_p1 hold_pre pass hold_up vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xhold_p2 hold_up track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xhold_p3 hold_up pull_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xhold_n1 hold_pre pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_n2 hold_pre pull_low hold_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its overlap couples the rise of hold_pre into pull_low
xhold_n3 hold_down track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_bp hold_b hold_pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, for less overshoot through the overlap
xhold_bn hold_b hold_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xholdp hold hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, so the gates of high bits fall over about 1 ns and their overlap kicks the shared plates less
xhold_sensep hold_sense hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_sensen hold_sense hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_keep hold hold_sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a high hold firmly once it is past the threshold, xholdn overrides it
xholdn hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twelve gate drives and the wire, about 40 fF; a faster fall undershot hold_sense

* release = not track and pull above about 0.9 V
* pull rises only after hold, so release follows hold up, but it falls at track rise at once and holds
* every gate_up firmly while the start code arrives.
* a plate whose bit is low floats from hold rise until the foot is grounded, and the plates going
* to vref lift it through the top plate, so its gate is held through xgate_firm until then.
xpull_high_sp pull_high_sense pull vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong, so the threshold sits high
xpull_high_sn pull_high_sense pull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the threshold sits high
xpull_highp pull_high pull_high_sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpull_highn pull_high pull_high_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, a fast one undershot pull_high_b
xpull_high_bp pull_high_b pull_high vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, a full-strength drive, because the fall of release couples into it
xpull_high_bn pull_high_b pull_high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, because the fall of release couples into it
xrelease_p1 release_up track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, release may rise slowly
xrelease_p2 release pull_high_b release_up vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, its overlap couples the fall of release into pull_high_b
xrelease_n1 release track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a faster fall undershot pull_high_b
xrelease_n2 release pull_high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pass = not(hold or (track_b and pass_b)), then two inverters
* pass rises once hold is low, and falls once pass_b is high.
* pass_b sits next to pass_pre for the same reason
xpass_p1 pass_pre hold pass_up vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpass_p2 pass_up track_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpass_p3 pass_up pass_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpass_n1 pass_pre hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpass_n2 pass_pre pass_b pass_down vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpass_n3 pass_down track_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpass_bufp pass_buf pass_pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpass_bufn pass_buf pass_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpassp pass pass_buf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10.6 um of track gate nmos, about 30 fF
xpassn pass pass_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10.6 um of track gate nmos, about 30 fF

* pass_b = nand(track, pass), then two inverters
* the pmos of the track gates close after the nmos and open first.
xpass_b_p1 pass_b_pre track vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpass_b_p2 pass_b_pre pass vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, for less overshoot through the overlap
xpass_b_n1 pass_b_pre pass pass_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpass_b_n2 pass_b_mid track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpass_b_bufp pass_b_buf pass_b_pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the last inverter
xpass_b_bufn pass_b_buf pass_b_pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the last inverter
xpass_bp pass_b pass_b_buf vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 62 um of track gate pmos, about 110 fF
xpass_bn pass_b pass_b_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62 um of track gate pmos, about 110 fF

* foot switches, one a side
* a side's drivers share one foot, so only one device switches with pull. 16 um is about five
* times the output nmos of the sixteen units that leave the bus for ground at once.
xfoot_p foot_p pull vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 um a unit of the side's 31
xfoot_n foot_n pull vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xfoot_p

* estimated wire loads
chold hold vss 10f
crelease release vss 10f
cpass pass vss 10f
cpass_b pass_b vss 15f
cpull pull vss 5f
cfoot_p foot_p vss 5f
cfoot_n foot_n vss 5f

.ends sampling_phases

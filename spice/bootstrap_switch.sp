.subckt bootstrap_switch vin out sample vdda vss

* input switch, two fingers with the bus on the shared drain
xmain out gate vin vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.2175 as=0.435 pd=2.08 ps=2.66 $ 0.74 to 1.02 kOhm over 0 to 1.2 V at tt, l=0.18 leaks 5x less than 0.15 at 85 C

* boost capacitor, top plate on the well of the boost pmos
xboost cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF against 15 fF of gate and well, 1.46 to 1.55 V of boost at tt
xcharge cap_top gate vdda cap_top sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the boost capacitor within 3 ns of hold
xconnect gate on_gate cap_top cap_top sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate to 1.2 V in 0.25 ns, and it rides down with the stack
xstart on_gate sample cap_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on_gate is 3 fF
xfollow on_gate gate cap_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds on_gate at vin while tracking
xrelease on_gate release_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on_gate is 3 fF

* bottom plate to the input while tracking, to ground in hold
* a plain transmission gate rather than a boosted device, so it opens on a logic edge
* before the bottom plate drops and the input is never dragged down with the stack
xpassn cap_bottom pass vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the low half of the input range
xpassp cap_bottom pass_b vin vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the high half, l=0.25 for leakage in hold
xbottom cap_bottom bottom_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops the stack by vin in 0.1 ns at ff_hot

* gate pull-down
* it pulls toward the bottom plate, so the cascode never sees vin on top of the boost voltage
xprotect gate vdda clamp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so clamp sags little while it conducts
xpull clamp pull_on cap_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate from 1.5 V to 0.3 V in 0.15 ns at ff_hot

* control logic
* tracking starts with the gate lifted from a grounded bottom plate, and the bottom plate
* goes to vin once late has risen. at the end of tracking the pass gate opens first,
* then the bottom plate drops and the gate pull follows it.
xsample_bp sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsample_bn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdelayedp sample_delayed sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xdelayedn sample_delayed sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlate_bp late_b sample_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xlate_bn late_b sample_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatep late late_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xdelay, late rises 0.45 ns after the gate is up at tt
xlaten late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with xdelay, late falls 0.2 ns after the pass gate opens
xdelay late vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF

* pass_b = nand(sample, late)
xpass_bp1 pass_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, the pass gate opens 0.06 to 0.1 ns before the stack drops
xpass_bp2 pass_b late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide, the pass gate opens 0.06 to 0.1 ns before the stack drops
xpass_bn1 pass_b sample pass_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpass_bn2 pass_mid late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xpassp_inv pass pass_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpassn_inv pass pass_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide for the same reason as xpass_bp1

* bottom_on = nand(sample_delayed, late)
xbottom_p1 bottom_on sample_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xbottom_p2 bottom_on late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xbottom_n1 bottom_on sample_delayed bottom_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width
xbottom_n2 bottom_mid late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice the width

* pull_on = nor(sample, sample_delayed)
xpull_p1 pull_mid sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pmos, the gate pull waits 0.15 ns for the stack
xpull_p2 pull_on sample_delayed pull_mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pmos, the gate pull waits 0.15 ns for the stack
xpull_n1 pull_on sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpull_n2 pull_on sample_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrelease_bp release_b pull_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xrelease_bn release_b pull_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* estimated wire and well loads
cwell cap_top vss 3f
cbottom cap_bottom vss 2f
cgate gate vss 1f
csample_b sample_b vss 1f
csample_delayed sample_delayed vss 1f
clate_b late_b vss 1f
cpass pass vss 1f
cpass_b pass_b vss 1f
cbottom_on bottom_on vss 1f
cpull_on pull_on vss 1f
crelease_b release_b vss 1f

.ends bootstrap_switch

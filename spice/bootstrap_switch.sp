.subckt bootstrap_switch vin vinx top sample vdda vss

* sample inverter
xinvp sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling switch and cross-coupled dummy
* two fingers each, top plate on the shared drain to keep its junction small
xmain top gate vin vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.2175 as=0.435 pd=2.08 ps=2.66
xdummy top vss vinx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.2175 as=0.435 pd=2.08 ps=2.66

* boost capacitor, top plate on the floating well
xboost cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* recharge in hold
xcharge cap_top gate vdda cap_top sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom cap_bottom sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate pull-down, cascoded against the boosted gate
xprotect gate vdda clamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull clamp sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost onto the gate
xconnect gate on_gate cap_top cap_top sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart on_gate sample cap_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollow on_gate gate cap_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease on_gate sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinput cap_bottom gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire and well loads
cwell cap_top vss 3f
cbottom cap_bottom vss 2f
cgate gate vss 1f

.ends bootstrap_switch

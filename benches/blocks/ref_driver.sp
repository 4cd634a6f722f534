reference drivers of d4 to d0 with both lsb sub-arrays, block bench

* supply and reference through the package
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda_mid 0.5
lvdda vdda_mid vdda 1n
vvref vref_pin 0 {vref}
rvref vref_pin vref_mid 0.5
lvref vref_mid vref 1n

* macro decoupling
xdecap_vdda vdda 0 vdda_decap
xdecap_ref vref 0 vref_decap

* clamp and common mode, with an ammeter on the divider
vdivider vref divider_ref 0
xdivider divider_ref vcm 0 vcm_divider
xswitch top_p top_n lsb_p lsb_n vcm vref track vdda 0 top_switch

* reference drivers
xdrive_p4 in_p4 bp4 vref vdda 0 ref_driver units=16
xdrive_p3 in_p3 bp3 vref vdda 0 ref_driver units=8
xdrive_p2 in_p2 bp2 vref vdda 0 ref_driver units=4
xdrive_p1 in_p1 bp1 vref vdda 0 ref_driver units=2
xdrive_p0 in_p0 bp0 vref vdda 0 ref_driver units=1
xdrive_n4 in_n4 bn4 vref vdda 0 ref_driver units=16
xdrive_n3 in_n3 bn3 vref vdda 0 ref_driver units=8
xdrive_n2 in_n2 bn2 vref vdda 0 ref_driver units=4
xdrive_n1 in_n1 bn1 vref vdda 0 ref_driver units=2
xdrive_n0 in_n0 bn0 vref vdda 0 ref_driver units=1

* p lsb units, capm on lsb_p
xcp4_1 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_2 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_3 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_4 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_5 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_6 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_7 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_8 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_9 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_10 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_11 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_12 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_13 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_14 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_15 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_16 lsb_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_1 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_2 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_3 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_4 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_5 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_6 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_7 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_8 lsb_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_1 lsb_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_2 lsb_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_3 lsb_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_4 lsb_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp1_1 lsb_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp1_2 lsb_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp0_1 lsb_p bp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbridge_p top_p lsb_p sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.02

* p msb units, capm on top_p
xcp10_1 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_2 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_3 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_4 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_5 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_6 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_7 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_8 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_9 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_10 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_11 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_12 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_13 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_14 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp10_15 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_1 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_2 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_3 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_4 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_5 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_6 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_7 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp9_8 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp8_1 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp8_2 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp8_3 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp8_4 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_1 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp7_2 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp6_1 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_1 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n lsb units, capm on lsb_n
xcn4_1 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_2 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_3 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_4 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_5 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_6 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_7 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_8 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_9 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_10 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_11 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_12 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_13 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_14 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_15 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_16 lsb_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_1 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_2 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_3 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_4 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_5 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_6 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_7 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_8 lsb_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_1 lsb_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_2 lsb_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_3 lsb_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_4 lsb_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn1_1 lsb_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn1_2 lsb_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn0_1 lsb_n bn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbridge_n top_n lsb_n sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.02

* n msb units, capm on top_n
xcn10_1 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_2 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_3 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_4 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_5 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_6 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_7 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_8 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_9 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_10 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_11 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_12 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_13 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_14 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn10_15 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_1 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_2 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_3 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_4 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_5 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_6 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_7 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn9_8 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn8_1 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn8_2 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn8_3 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn8_4 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_1 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn7_2 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn6_1 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_1 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* comparator input and top-plate wiring
ccomparator_p top_p 0 10f
ccomparator_n top_n 0 10f

* msb bottom plates, ideal drive
rdrive_p10 drive_p10 bp10 200
rdrive_p9 drive_p9 bp9 200
rdrive_p8 drive_p8 bp8 200
rdrive_p7 drive_p7 bp7 200
rdrive_p6 drive_p6 bp6 200
rdrive_p5 drive_p5 bp5 200
rdrive_n10 drive_n10 bn10 200
rdrive_n9 drive_n9 bn9 200
rdrive_n8 drive_n8 bn8 200
rdrive_n7 drive_n7 bn7 200
rdrive_n6 drive_n6 bn6 200
rdrive_n5 drive_n5 bn5 200

* frames of 1 us from 20 ns, falling clock edges every 62.5 ns
* Frames 0 to 3 convert codes 863, 96, 533 and 330 at dithers 0, 7, 5 and 2, with every trial
* and decision placed as sar_sequencer would place them. Frame 4 sets each lsb bit alone for one
* period. The inputs are frozen from 5020 ns and track rises for power-down at 6020 ns.
vtrack track 0 pwl(0 {vdd} 207.5n {vdd} 207.7n 0 1020n 0 1020.2n {vdd} 1207.5n {vdd} 1207.7n 0
+ 2020n 0 2020.2n {vdd} 2207.5n {vdd} 2207.7n 0 3020n 0 3020.2n {vdd} 3207.5n {vdd} 3207.7n 0
+ 4020n 0 4020.2n {vdd} 4207.5n {vdd} 4207.7n 0 6020n 0 6020.2n {vdd})
vin_p4 in_p4 0 pwl(0 0 82.5n 0 82.7n {vdd} 270n {vdd} 270.2n 0 332.5n 0 332.7n {vdd} 582.5n {vdd}
+ 582.7n 0 645n 0 645.2n {vdd} 1270n {vdd} 1270.2n 0 1332.5n 0 1332.7n {vdd} 1582.5n {vdd}
+ 1582.7n 0 1645n 0 1645.2n {vdd} 1707.5n {vdd} 1707.7n 0 2082.5n 0 2082.7n {vdd} 2270n {vdd}
+ 2270.2n 0 2332.5n 0 2332.7n {vdd} 2582.5n {vdd} 2582.7n 0 2645n 0 2645.2n {vdd} 3270n {vdd}
+ 3270.2n 0 3332.5n 0 3332.7n {vdd} 3582.5n {vdd} 3582.7n 0 3645n 0 3645.2n {vdd} 3707.5n {vdd}
+ 3707.7n 0 4082.5n 0 4082.7n {vdd} 4270n {vdd} 4270.2n 0 4332.5n 0 4332.7n {vdd} 4395n {vdd}
+ 4395.2n 0)
vin_p3 in_p3 0 pwl(0 0 82.5n 0 82.7n {vdd} 270n {vdd} 270.2n 0 707.5n 0 707.7n {vdd} 1270n {vdd}
+ 1270.2n 0 1707.5n 0 1707.7n {vdd} 1770n {vdd} 1770.2n 0 2082.5n 0 2082.7n {vdd} 2270n {vdd}
+ 2270.2n 0 2707.5n 0 2707.7n {vdd} 2770n {vdd} 2770.2n 0 3082.5n 0 3082.7n {vdd} 3270n {vdd}
+ 3270.2n 0 3707.5n 0 3707.7n {vdd} 4270n {vdd} 4270.2n 0 4457.5n 0 4457.7n {vdd} 4520n {vdd}
+ 4520.2n 0)
vin_p2 in_p2 0 pwl(0 0 770n 0 770.2n {vdd} 1270n {vdd} 1270.2n 0 1770n 0 1770.2n {vdd}
+ 1832.5n {vdd} 1832.7n 0 2082.5n 0 2082.7n {vdd} 2270n {vdd} 2270.2n 0 2770n 0 2770.2n {vdd}
+ 3082.5n {vdd} 3082.7n 0 3770n 0 3770.2n {vdd} 3832.5n {vdd} 3832.7n 0 4582.5n 0 4582.7n {vdd}
+ 4645n {vdd} 4645.2n 0)
vin_p1 in_p1 0 pwl(0 0 832.5n 0 832.7n {vdd} 1270n {vdd} 1270.2n 0 1832.5n 0 1832.7n {vdd}
+ 1895n {vdd} 1895.2n 0 2832.5n 0 2832.7n {vdd} 2895n {vdd} 2895.2n 0 3082.5n 0 3082.7n {vdd}
+ 3270n {vdd} 3270.2n 0 3832.5n 0 3832.7n {vdd} 4270n {vdd} 4270.2n 0 4707.5n 0 4707.7n {vdd}
+ 4770n {vdd} 4770.2n 0)
vin_p0 in_p0 0 pwl(0 0 895n 0 895.2n {vdd} 1270n {vdd} 1270.2n 0 1895n 0 1895.2n {vdd}
+ 1957.5n {vdd} 1957.7n 0 2082.5n 0 2082.7n {vdd} 2270n {vdd} 2270.2n 0 2895n 0 2895.2n {vdd}
+ 3082.5n {vdd} 3082.7n 0 3895n 0 3895.2n {vdd} 3957.5n {vdd} 3957.7n 0 4082.5n 0 4082.7n {vdd}
+ 4270n {vdd} 4270.2n 0 4832.5n 0 4832.7n {vdd} 4895n {vdd} 4895.2n 0)
vin_n4 in_n4 0 pwl(0 {vdd} 332.5n {vdd} 332.7n 0 582.5n 0 582.7n {vdd} 645n {vdd} 645.2n 0
+ 1082.5n 0 1082.7n {vdd} 1332.5n {vdd} 1332.7n 0 1582.5n 0 1582.7n {vdd} 1645n {vdd} 1645.2n 0
+ 1707.5n 0 1707.7n {vdd} 2332.5n {vdd} 2332.7n 0 2582.5n 0 2582.7n {vdd} 2645n {vdd} 2645.2n 0
+ 3082.5n 0 3082.7n {vdd} 3332.5n {vdd} 3332.7n 0 3582.5n 0 3582.7n {vdd} 3645n {vdd} 3645.2n 0
+ 3707.5n 0 3707.7n {vdd} 4332.5n {vdd} 4332.7n 0 4395n 0 4395.2n {vdd})
vin_n3 in_n3 0 pwl(0 {vdd} 707.5n {vdd} 707.7n 0 1082.5n 0 1082.7n {vdd} 1707.5n {vdd} 1707.7n 0
+ 1770n 0 1770.2n {vdd} 2707.5n {vdd} 2707.7n 0 2770n 0 2770.2n {vdd} 3707.5n {vdd} 3707.7n 0
+ 4082.5n 0 4082.7n {vdd} 4457.5n {vdd} 4457.7n 0 4520n 0 4520.2n {vdd})
vin_n2 in_n2 0 pwl(0 {vdd} 770n {vdd} 770.2n 0 1082.5n 0 1082.7n {vdd} 1770n {vdd} 1770.2n 0
+ 1832.5n 0 1832.7n {vdd} 2770n {vdd} 2770.2n 0 3082.5n 0 3082.7n {vdd} 3770n {vdd} 3770.2n 0
+ 3832.5n 0 3832.7n {vdd} 4582.5n {vdd} 4582.7n 0 4645n 0 4645.2n {vdd})
vin_n1 in_n1 0 pwl(0 {vdd} 832.5n {vdd} 832.7n 0 1082.5n 0 1082.7n {vdd} 1832.5n {vdd} 1832.7n 0
+ 1895n 0 1895.2n {vdd} 2832.5n {vdd} 2832.7n 0 2895n 0 2895.2n {vdd} 3832.5n {vdd} 3832.7n 0
+ 4082.5n 0 4082.7n {vdd} 4707.5n {vdd} 4707.7n 0 4770n 0 4770.2n {vdd})
vin_n0 in_n0 0 pwl(0 {vdd} 895n {vdd} 895.2n 0 1082.5n 0 1082.7n {vdd} 1895n {vdd} 1895.2n 0
+ 1957.5n 0 1957.7n {vdd} 2895n {vdd} 2895.2n 0 3082.5n 0 3082.7n {vdd} 3895n {vdd} 3895.2n 0
+ 3957.5n 0 3957.7n {vdd} 4832.5n {vdd} 4832.7n 0 4895n 0 4895.2n {vdd})
vdrive_p10 drive_p10 0 pwl(0 {vref} 82.5n {vref} 82.7n 1.0300 238.75n 1.0300 238.95n {vref}
+ 1082.5n {vref} 1082.7n 0.0980 1238.75n 0.0980 1238.95n {vref} 1332.5n {vref} 1332.7n 0 2082.5n 0
+ 2082.7n 0.6278 2238.75n 0.6278 2238.95n {vref} 3082.5n {vref} 3082.7n 0.3841 3238.75n 0.3841
+ 3238.95n {vref} 3332.5n {vref} 3332.7n 0 4082.5n 0 4082.7n 0.6000 4238.75n 0.6000
+ 4238.95n {vref})
vdrive_p9 drive_p9 0 pwl(0 0 82.5n 0 82.7n 1.0300 238.75n 1.0300 238.95n 0 332.5n 0 332.7n {vref}
+ 1082.5n {vref} 1082.7n 0.0980 1238.75n 0.0980 1238.95n 0 1332.5n 0 1332.7n {vref} 1395n {vref}
+ 1395.2n 0 2082.5n 0 2082.7n 0.6278 2238.75n 0.6278 2238.95n 0 2332.5n 0 2332.7n {vref}
+ 2395n {vref} 2395.2n 0 3082.5n 0 3082.7n 0.3841 3238.75n 0.3841 3238.95n 0 3332.5n 0
+ 3332.7n {vref} 4082.5n {vref} 4082.7n 0.6000 4238.75n 0.6000 4238.95n 0)
vdrive_p8 drive_p8 0 pwl(0 0 82.5n 0 82.7n 1.0300 238.75n 1.0300 238.95n 0 395n 0 395.2n {vref}
+ 457.5n {vref} 457.7n 0 1082.5n 0 1082.7n 0.0980 1238.75n 0.0980 1238.95n 0 1395n 0 1395.2n {vref}
+ 1457.5n {vref} 1457.7n 0 2082.5n 0 2082.7n 0.6278 2238.75n 0.6278 2238.95n 0 2395n 0
+ 2395.2n {vref} 2457.5n {vref} 2457.7n 0 3082.5n 0 3082.7n 0.3841 3238.75n 0.3841 3238.95n 0
+ 3395n 0 3395.2n {vref} 3457.5n {vref} 3457.7n 0 4082.5n 0 4082.7n 0.6000 4238.75n 0.6000
+ 4238.95n 0)
vdrive_p7 drive_p7 0 pwl(0 0 82.5n 0 82.7n 1.0300 238.75n 1.0300 238.95n 0 457.5n 0 457.7n {vref}
+ 1082.5n {vref} 1082.7n 0.0980 1238.75n 0.0980 1238.95n 0 1457.5n 0 1457.7n {vref} 2082.5n {vref}
+ 2082.7n 0.6278 2238.75n 0.6278 2238.95n 0 2457.5n 0 2457.7n {vref} 2520n {vref} 2520.2n 0
+ 3082.5n 0 3082.7n 0.3841 3238.75n 0.3841 3238.95n 0 3457.5n 0 3457.7n {vref} 3520n {vref}
+ 3520.2n 0 4082.5n 0 4082.7n 0.6000 4238.75n 0.6000 4238.95n 0)
vdrive_p6 drive_p6 0 pwl(0 0 82.5n 0 82.7n 1.0300 238.75n 1.0300 238.95n 0 520n 0 520.2n {vref}
+ 1082.5n {vref} 1082.7n 0.0980 1238.75n 0.0980 1238.95n 0 1520n 0 1520.2n {vref} 1582.5n {vref}
+ 1582.7n 0 2082.5n 0 2082.7n 0.6278 2238.75n 0.6278 2238.95n 0 2520n 0 2520.2n {vref}
+ 3082.5n {vref} 3082.7n 0.3841 3238.75n 0.3841 3238.95n 0 3520n 0 3520.2n {vref} 4082.5n {vref}
+ 4082.7n 0.6000 4238.75n 0.6000 4238.95n 0)
vdrive_p5 drive_p5 0 pwl(0 {vref} 82.5n {vref} 82.7n 1.0300 238.75n 1.0300 238.95n {vref}
+ 332.5n {vref} 332.7n 0 582.5n 0 582.7n {vref} 645n {vref} 645.2n 0 1082.5n 0 1082.7n 0.0980
+ 1238.75n 0.0980 1238.95n {vref} 1332.5n {vref} 1332.7n 0 1582.5n 0 1582.7n {vref} 2082.5n {vref}
+ 2082.7n 0.6278 2238.75n 0.6278 2238.95n {vref} 2332.5n {vref} 2332.7n 0 2582.5n 0 2582.7n {vref}
+ 2645n {vref} 2645.2n 0 3082.5n 0 3082.7n 0.3841 3238.75n 0.3841 3238.95n {vref} 3332.5n {vref}
+ 3332.7n 0 3582.5n 0 3582.7n {vref} 4082.5n {vref} 4082.7n 0.6000 4238.75n 0.6000 4238.95n {vref})
vdrive_n10 drive_n10 0 pwl(0 0 82.5n 0 82.7n 0.1700 238.75n 0.1700 238.95n 0 1082.5n 0
+ 1082.7n 1.1020 1238.75n 1.1020 1238.95n 0 1332.5n 0 1332.7n {vref} 2082.5n {vref} 2082.7n 0.5722
+ 2238.75n 0.5722 2238.95n 0 3082.5n 0 3082.7n 0.8159 3238.75n 0.8159 3238.95n 0 3332.5n 0
+ 3332.7n {vref} 4082.5n {vref} 4082.7n 0.6000 4238.75n 0.6000 4238.95n 0)
vdrive_n9 drive_n9 0 pwl(0 {vref} 82.5n {vref} 82.7n 0.1700 238.75n 0.1700 238.95n {vref}
+ 332.5n {vref} 332.7n 0 1082.5n 0 1082.7n 1.1020 1238.75n 1.1020 1238.95n {vref} 1332.5n {vref}
+ 1332.7n 0 1395n 0 1395.2n {vref} 2082.5n {vref} 2082.7n 0.5722 2238.75n 0.5722 2238.95n {vref}
+ 2332.5n {vref} 2332.7n 0 2395n 0 2395.2n {vref} 3082.5n {vref} 3082.7n 0.8159 3238.75n 0.8159
+ 3238.95n {vref} 3332.5n {vref} 3332.7n 0 4082.5n 0 4082.7n 0.6000 4238.75n 0.6000
+ 4238.95n {vref})
vdrive_n8 drive_n8 0 pwl(0 {vref} 82.5n {vref} 82.7n 0.1700 238.75n 0.1700 238.95n {vref}
+ 395n {vref} 395.2n 0 457.5n 0 457.7n {vref} 1082.5n {vref} 1082.7n 1.1020 1238.75n 1.1020
+ 1238.95n {vref} 1395n {vref} 1395.2n 0 1457.5n 0 1457.7n {vref} 2082.5n {vref} 2082.7n 0.5722
+ 2238.75n 0.5722 2238.95n {vref} 2395n {vref} 2395.2n 0 2457.5n 0 2457.7n {vref} 3082.5n {vref}
+ 3082.7n 0.8159 3238.75n 0.8159 3238.95n {vref} 3395n {vref} 3395.2n 0 3457.5n 0 3457.7n {vref}
+ 4082.5n {vref} 4082.7n 0.6000 4238.75n 0.6000 4238.95n {vref})
vdrive_n7 drive_n7 0 pwl(0 {vref} 82.5n {vref} 82.7n 0.1700 238.75n 0.1700 238.95n {vref}
+ 457.5n {vref} 457.7n 0 1082.5n 0 1082.7n 1.1020 1238.75n 1.1020 1238.95n {vref} 1457.5n {vref}
+ 1457.7n 0 2082.5n 0 2082.7n 0.5722 2238.75n 0.5722 2238.95n {vref} 2457.5n {vref} 2457.7n 0
+ 2520n 0 2520.2n {vref} 3082.5n {vref} 3082.7n 0.8159 3238.75n 0.8159 3238.95n {vref}
+ 3457.5n {vref} 3457.7n 0 3520n 0 3520.2n {vref} 4082.5n {vref} 4082.7n 0.6000 4238.75n 0.6000
+ 4238.95n {vref})
vdrive_n6 drive_n6 0 pwl(0 {vref} 82.5n {vref} 82.7n 0.1700 238.75n 0.1700 238.95n {vref}
+ 520n {vref} 520.2n 0 1082.5n 0 1082.7n 1.1020 1238.75n 1.1020 1238.95n {vref} 1520n {vref}
+ 1520.2n 0 1582.5n 0 1582.7n {vref} 2082.5n {vref} 2082.7n 0.5722 2238.75n 0.5722 2238.95n {vref}
+ 2520n {vref} 2520.2n 0 3082.5n 0 3082.7n 0.8159 3238.75n 0.8159 3238.95n {vref} 3520n {vref}
+ 3520.2n 0 4082.5n 0 4082.7n 0.6000 4238.75n 0.6000 4238.95n {vref})
vdrive_n5 drive_n5 0 pwl(0 0 82.5n 0 82.7n 0.1700 238.75n 0.1700 238.95n 0 332.5n 0 332.7n {vref}
+ 582.5n {vref} 582.7n 0 645n 0 645.2n {vref} 1082.5n {vref} 1082.7n 1.1020 1238.75n 1.1020
+ 1238.95n 0 1332.5n 0 1332.7n {vref} 1582.5n {vref} 1582.7n 0 2082.5n 0 2082.7n 0.5722
+ 2238.75n 0.5722 2238.95n 0 2332.5n 0 2332.7n {vref} 2582.5n {vref} 2582.7n 0 2645n 0
+ 2645.2n {vref} 3082.5n {vref} 3082.7n 0.8159 3238.75n 0.8159 3238.95n 0 3332.5n 0 3332.7n {vref}
+ 3582.5n {vref} 3582.7n 0 4082.5n 0 4082.7n 0.6000 4238.75n 0.6000 4238.95n 0)

.control
save v(lsb_p) v(lsb_n) v(vref) v(vdda_pin) v(vref_pin) v(in_p4) v(in_n4)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(bp10)
+ v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bn7) v(bn8) v(bn9) v(bn10)
+ i(vvdda) i(vvref) i(vdivider)
* settling is read to 0.1 mV on nodes near 1.2 V, below the default tolerance
option reltol=1e-5
tran 0.1n 7520n 0 0.5n

meas tran vdd_level find v(vdda_pin) at=1n
meas tran vref_level find v(vref_pin) at=1n
let first = 20e-9
let period = 62.5e-9
let frame = 1e-6
let vd = v(lsb_p) - v(lsb_n)
* an offset rather than a level, since a measure keeps only seven digits
let vref_off = v(vref) - vref_level

* settling to 0.1 mV and vref droop, every edge from the start code to the last decision
let settle_ns = 0
let settle_side_ns = 0
let vref_droop_mv = 0
foreach f 0 1 2 3
  foreach e 4 5 6 7 8 9 10 11 12 13 14 15
    let t0 = first + frame*$f + period*$e
    let tmid = t0 + period/2
    let tend = t0 + 62e-9
    meas tran vd_end find vd at=$&tend
    meas tran vp_end find v(lsb_p) at=$&tend
    meas tran vn_end find v(lsb_n) at=$&tend
    meas tran vref_mid find vref_off at=$&tmid
    meas tran vref_end find vref_off at=$&tend
    let window = time*(time gt t0)*(time lt tend)
    let late = vecmax(window*(abs(vd - vd_end) gt 1e-4))
    let settle_ns = max(settle_ns, 1e9*(late - t0))
    let late = vecmax(window*(abs(v(lsb_p) - vp_end) gt 1e-4))
    let settle_side_ns = max(settle_side_ns, 1e9*(late - t0))
    let late = vecmax(window*(abs(v(lsb_n) - vn_end) gt 1e-4))
    let settle_side_ns = max(settle_side_ns, 1e9*(late - t0))
    let vref_droop_mv = max(vref_droop_mv, 1e3*abs(vref_mid - vref_end))
  end
end
meas tran vref_low min vref_off from=20n to=4020n
let vref_dip_mv = -1e3*vref_low

* d4 drivers, logic edge to plate, offset set at edge 5 and cleared at edge 9
let vhalf = vdd_level/2
let rhalf = vref_level/2
let delay_rise_ns = 0
let delay_fall_ns = 0
foreach f 0 1 2 3
  let tset = first + frame*$f + period*5 - 1e-9
  let tclear = first + frame*$f + period*9 - 1e-9
  meas tran rise_p trig v(in_p4) val=$&vhalf rise=1 td=$&tset targ v(bp4) val=$&rhalf rise=1 td=$&tset
  meas tran fall_n trig v(in_n4) val=$&vhalf fall=1 td=$&tset targ v(bn4) val=$&rhalf fall=1 td=$&tset
  meas tran fall_p trig v(in_p4) val=$&vhalf fall=1 td=$&tclear targ v(bp4) val=$&rhalf fall=1 td=$&tclear
  meas tran rise_n trig v(in_n4) val=$&vhalf rise=1 td=$&tclear targ v(bn4) val=$&rhalf rise=1 td=$&tclear
  let delay_rise_ns = max(delay_rise_ns, 1e9*max(rise_p, rise_n))
  let delay_fall_ns = max(delay_fall_ns, 1e9*max(fall_p, fall_n))
end
let delay_ns = max(delay_rise_ns, delay_fall_ns)

* power at 1 MS/s, frames 1 to 3
meas tran ivref avg i(vvref) from=1020n to=4020n
meas tran ivdda avg i(vvdda) from=1020n to=4020n
let power_vref_uw = -1e6*ivref*vref_level
let power_vdda_uw = -1e6*ivdda*vdd_level

* leakage from vdda and vref with the inputs frozen, then in power-down
* the divider current is taken out and printed on its own line
meas tran ivdda_frozen avg i(vvdda) from=5500n to=6000n
meas tran ivref_frozen avg i(vvref) from=5500n to=6000n
meas tran idivider_frozen avg i(vdivider) from=5500n to=6000n
meas tran ivdda_pd avg i(vvdda) from=7000n to=7500n
meas tran ivref_pd avg i(vvref) from=7000n to=7500n
meas tran idivider_pd avg i(vdivider) from=7000n to=7500n
let leakage_frozen_na = -1e9*(ivdda_frozen + ivref_frozen + idivider_frozen)
let leakage_pd_na = -1e9*(ivdda_pd + ivref_pd + idivider_pd)
let leakage_na = max(leakage_frozen_na, leakage_pd_na)
let divider_na = 1e9*idivider_pd

* lsb steps of each bit alone in frame 4, d4 taken as 16 LSB
foreach b 4 3 2 1 0
  let t0 = first + 4*frame + period*(13 - 2*$b) - 0.5e-9
  let t1 = t0 + period
  let t2 = t1 + period
  meas tran v_before find vd at=$&t0
  meas tran v_set find vd at=$&t1
  meas tran v_after find vd at=$&t2
  let step$b = (abs(v_set - v_before) + abs(v_set - v_after))/2
end
let step_d4_mv = 1e3*step4
let step_d3_lsb = 16*step3/step4
let step_d2_lsb = 16*step2/step4
let step_d1_lsb = 16*step1/step4
let step_d0_lsb = 16*step0/step4

* node extremes
let plate_min_v = vecmin(v(bp0))
let plate_max_v = vecmax(v(bp0))
foreach n bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10
  let plate_min_v = min(plate_min_v, vecmin(v($n)))
  let plate_max_v = max(plate_max_v, vecmax(v($n)))
end
let lsb_min_v = min(vecmin(v(lsb_p)), vecmin(v(lsb_n)))
let lsb_max_v = max(vecmax(v(lsb_p)), vecmax(v(lsb_n)))

echo "settle_ns = $&settle_ns"
echo "settle_side_ns = $&settle_side_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "vref_droop_mv = $&vref_droop_mv"
echo "vref_dip_mv = $&vref_dip_mv"
echo "power_vref_uw = $&power_vref_uw"
echo "power_vdda_uw = $&power_vdda_uw"
echo "leakage_frozen_na = $&leakage_frozen_na"
echo "leakage_pd_na = $&leakage_pd_na"
echo "leakage_na = $&leakage_na"
echo "divider_na = $&divider_na"
echo "step_d4_mv = $&step_d4_mv"
echo "step_d3_lsb = $&step_d3_lsb"
echo "step_d2_lsb = $&step_d2_lsb"
echo "step_d1_lsb = $&step_d1_lsb"
echo "step_d0_lsb = $&step_d0_lsb"
echo "plate_min_v = $&plate_min_v"
echo "plate_max_v = $&plate_max_v"
echo "lsb_min_v = $&lsb_min_v"
echo "lsb_max_v = $&lsb_max_v"
quit
.endc

.end

* analog core of the converter: the leaf cells wired, with the wiring between them
.subckt anidi_core vinp vinn vref vdda vss clk en sample track
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 q qb

* input switches onto the buses
xswitch_p vinp bus_p sample vdda vss bootstrap_switch
xswitch_n vinn bus_n sample vdda vss bootstrap_switch

* arrays, top-plate clamp and common mode
xarray_p top_p lsb_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 vss cdac
xarray_n top_n lsb_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vss cdac
xclamp top_p top_n lsb_p lsb_n vcm vref track vdda vss top_switch
xcommon vref vcm vss vcm_divider

* sampling drivers of d10 to d5, sized by the units they drive, and their shared sequence
xphases sample hold release pass pass_b foot_p foot_n vdda vss sampling_phases
xsample_p5 tp5 hold release pass pass_b foot_p bus_p bp5 vref vdda vss sampling_driver units=1
xsample_p6 tp6 hold release pass pass_b foot_p bus_p bp6 vref vdda vss sampling_driver units=1
xsample_p7 tp7 hold release pass pass_b foot_p bus_p bp7 vref vdda vss sampling_driver units=2
xsample_p8 tp8 hold release pass pass_b foot_p bus_p bp8 vref vdda vss sampling_driver units=4
xsample_p9 tp9 hold release pass pass_b foot_p bus_p bp9 vref vdda vss sampling_driver units=8
xsample_p10 tp10 hold release pass pass_b foot_p bus_p bp10 vref vdda vss sampling_driver units=15
xsample_n5 tn5 hold release pass pass_b foot_n bus_n bn5 vref vdda vss sampling_driver units=1
xsample_n6 tn6 hold release pass pass_b foot_n bus_n bn6 vref vdda vss sampling_driver units=1
xsample_n7 tn7 hold release pass pass_b foot_n bus_n bn7 vref vdda vss sampling_driver units=2
xsample_n8 tn8 hold release pass pass_b foot_n bus_n bn8 vref vdda vss sampling_driver units=4
xsample_n9 tn9 hold release pass pass_b foot_n bus_n bn9 vref vdda vss sampling_driver units=8
xsample_n10 tn10 hold release pass pass_b foot_n bus_n bn10 vref vdda vss sampling_driver units=15

* reference drivers of d4 to d0
xdrive_p0 tp0 bp0 vref vdda vss ref_driver units=1
xdrive_p1 tp1 bp1 vref vdda vss ref_driver units=2
xdrive_p2 tp2 bp2 vref vdda vss ref_driver units=4
xdrive_p3 tp3 bp3 vref vdda vss ref_driver units=8
xdrive_p4 tp4 bp4 vref vdda vss ref_driver units=16
xdrive_n0 tn0 bn0 vref vdda vss ref_driver units=1
xdrive_n1 tn1 bn1 vref vdda vss ref_driver units=2
xdrive_n2 tn2 bn2 vref vdda vss ref_driver units=4
xdrive_n3 tn3 bn3 vref vdda vss ref_driver units=8
xdrive_n4 tn4 bn4 vref vdda vss ref_driver units=16

* damped decoupling
xdecap_ref vref vss vref_decap
xdecap_vdda vdda vss vdda_decap

* comparator and decision latch
* a set bit raises its side's top plate, so top_n goes to the positive input and a high
* decision keeps the bit
xcompare top_n top_p clk en outp outn vdda vss comparator
xlatch outp outn q qb vdda vss output_latch

* estimated wire loads: clamp and comparator to the array, buses, latch to the logic
cwire_top_p top_p vss 2f
cwire_top_n top_n vss 2f
cwire_bus_p bus_p vss 6f
cwire_bus_n bus_n vss 6f
cwire_q q vss 5f
cwire_qb qb vss 5f
.ends anidi_core

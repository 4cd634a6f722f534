* analog core of the converter: the leaf cells wired, with the wiring between them
.subckt anidi_core vinp vinn vref vdda vss clk en sample sample_b
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 q qb

* sampling
xswitch_p vinp vinn top_p sample vdda vss bootstrap_switch
xswitch_n vinn vinp top_n sample vdda vss bootstrap_switch

* arrays and LSB reset
xarray_p top_p lsb_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 vss cdac
xarray_n top_n lsb_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vss cdac
xreset lsb_p lsb_n sample sample_b vref vdda vss lsb_reset

* reference drivers, sized by the units they drive
xdrive_p0 tp0 bp0 vref vdda vss ref_driver units=1
xdrive_p1 tp1 bp1 vref vdda vss ref_driver units=2
xdrive_p2 tp2 bp2 vref vdda vss ref_driver units=4
xdrive_p3 tp3 bp3 vref vdda vss ref_driver units=8
xdrive_p4 tp4 bp4 vref vdda vss ref_driver units=16
xdrive_p5 tp5 bp5 vref vdda vss ref_driver units=1
xdrive_p6 tp6 bp6 vref vdda vss ref_driver units=1
xdrive_p7 tp7 bp7 vref vdda vss ref_driver units=2
xdrive_p8 tp8 bp8 vref vdda vss ref_driver units=4
xdrive_p9 tp9 bp9 vref vdda vss ref_driver units=8
xdrive_p10 tp10 bp10 vref vdda vss ref_driver units=15
xdrive_n0 tn0 bn0 vref vdda vss ref_driver units=1
xdrive_n1 tn1 bn1 vref vdda vss ref_driver units=2
xdrive_n2 tn2 bn2 vref vdda vss ref_driver units=4
xdrive_n3 tn3 bn3 vref vdda vss ref_driver units=8
xdrive_n4 tn4 bn4 vref vdda vss ref_driver units=16
xdrive_n5 tn5 bn5 vref vdda vss ref_driver units=1
xdrive_n6 tn6 bn6 vref vdda vss ref_driver units=1
xdrive_n7 tn7 bn7 vref vdda vss ref_driver units=2
xdrive_n8 tn8 bn8 vref vdda vss ref_driver units=4
xdrive_n9 tn9 bn9 vref vdda vss ref_driver units=8
xdrive_n10 tn10 bn10 vref vdda vss ref_driver units=15
xdecap vref vss vref_decap

* comparator and decision latch
xcompare top_p top_n clk en outp outn vdda vss comparator
xlatch outp outn q qb vdda vss output_latch

* estimated wire loads: switch and comparator to the array, latch to the logic
cwire_top_p top_p vss 2f
cwire_top_n top_n vss 2f
cwire_q q vss 5f
cwire_qb qb vss 5f
.ends anidi_core

array, reference drivers and vref decoupling

* supplies and reference through the package
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda_l 0.5
lvdda vdda_l vdda 1n
vvref vref_pin 0 {vref}
rvref vref_pin vref_l 0.5
lvref vref_l vref 1n
vcm cm 0 0.6
rcmp cm top_in_p 1k
rcmn cm top_in_n 1k

* arrays
xcdacp top_p lsb_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 0 cdac
xcdacn top_n lsb_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 0 cdac
xdecap vref 0 vref_decap

* comparator input, switch junctions and wiring (the top-plate budget)
cpp top_p 0 11f
cpn top_n 0 11f

* top-plate precharge through the source resistance, and lsb reset sized like the converter's
xsamplep top_p sample top_in_p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplen top_n sample top_in_n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetp lsb_p sample_b vref vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn lsb_n sample 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* drivers
xdp10 ip10 bp10 vref vdda 0 ref_driver units=15
xdp9 ip9 bp9 vref vdda 0 ref_driver units=8
xdp8 ip8 bp8 vref vdda 0 ref_driver units=4
xdp7 ip7 bp7 vref vdda 0 ref_driver units=2
xdp6 ip6 bp6 vref vdda 0 ref_driver units=1
xdp5 ip5 bp5 vref vdda 0 ref_driver units=1
xdp4 ip4 bp4 vref vdda 0 ref_driver units=16
xdp3 ip3 bp3 vref vdda 0 ref_driver units=8
xdp2 ip2 bp2 vref vdda 0 ref_driver units=4
xdp1 ip1 bp1 vref vdda 0 ref_driver units=2
xdp0 ip0 bp0 vref vdda 0 ref_driver units=1
xdn10 in10 bn10 vref vdda 0 ref_driver units=15
xdn9 in9 bn9 vref vdda 0 ref_driver units=8
xdn8 in8 bn8 vref vdda 0 ref_driver units=4
xdn7 in7 bn7 vref vdda 0 ref_driver units=2
xdn6 in6 bn6 vref vdda 0 ref_driver units=1
xdn5 in5 bn5 vref vdda 0 ref_driver units=1
xdn4 in4 bn4 vref vdda 0 ref_driver units=16
xdn3 in3 bn3 vref vdda 0 ref_driver units=8
xdn2 in2 bn2 vref vdda 0 ref_driver units=4
xdn1 in1 bn1 vref vdda 0 ref_driver units=2
xdn0 in0 bn0 vref vdda 0 ref_driver units=1

* trial bits, 62.5 ns periods from 20 ns
* three conversions with dither 7, 0 and 5 (d10 kept at 0, at 1, then code 0), then the weight scan
vip10 ip10 0 pwl(0 {vdd} 332.5n {vdd} 332.7n 0 1020n 0 1020.2n {vdd} 2332.5n {vdd} 2332.7n 0 3020n 0 3020.2n {vdd} 3895n {vdd} 3895.2n 0 3926.25n 0 3926.45n {vdd})
vip9 ip9 0 pwl(0 0 332.5n 0 332.7n {vdd} 1020n {vdd} 1020.2n 0 1332.5n 0 1332.7n {vdd} 1395n {vdd} 1395.2n 0 2332.5n 0 2332.7n {vdd} 2395n {vdd} 2395.2n 0 3832.5n 0 3832.7n {vdd} 3863.75n {vdd} 3863.95n 0)
vip8 ip8 0 pwl(0 0 395n 0 395.2n {vdd} 457.5n {vdd} 457.7n 0 1395n 0 1395.2n {vdd} 2020n {vdd} 2020.2n 0 2395n 0 2395.2n {vdd} 2457.5n {vdd} 2457.7n 0 3770n 0 3770.2n {vdd} 3801.25n {vdd} 3801.45n 0)
vip7 ip7 0 pwl(0 0 457.5n 0 457.7n {vdd} 1020n {vdd} 1020.2n 0 1457.5n 0 1457.7n {vdd} 1520n {vdd} 1520.2n 0 2457.5n 0 2457.7n {vdd} 2520n {vdd} 2520.2n 0 3707.5n 0 3707.7n {vdd} 3738.75n {vdd} 3738.95n 0)
vip6 ip6 0 pwl(0 0 520n 0 520.2n {vdd} 582.5n {vdd} 582.7n 0 1520n 0 1520.2n {vdd} 2020n {vdd} 2020.2n 0 2520n 0 2520.2n {vdd} 2582.5n {vdd} 2582.7n 0 3645n 0 3645.2n {vdd} 3676.25n {vdd} 3676.45n 0)
vip5 ip5 0 pwl(0 {vdd} 332.5n {vdd} 332.7n 0 582.5n 0 582.7n {vdd} 1332.5n {vdd} 1332.7n 0 1582.5n 0 1582.7n {vdd} 1645n {vdd} 1645.2n 0 2020n 0 2020.2n {vdd} 2332.5n {vdd} 2332.7n 0 2582.5n 0 2582.7n {vdd} 2645n {vdd} 2645.2n 0 3020n 0 3020.2n {vdd} 3582.5n {vdd} 3582.7n 0 3613.75n 0 3613.95n {vdd})
vip4 ip4 0 pwl(0 0 332.5n 0 332.7n {vdd} 582.5n {vdd} 582.7n 0 645n 0 645.2n {vdd} 707.5n {vdd} 707.7n 0 1332.5n 0 1332.7n {vdd} 1582.5n {vdd} 1582.7n 0 1645n 0 1645.2n {vdd} 2020n {vdd} 2020.2n 0 2332.5n 0 2332.7n {vdd} 2582.5n {vdd} 2582.7n 0 2645n 0 2645.2n {vdd} 2707.5n {vdd} 2707.7n 0 3520n 0 3520.2n {vdd} 3551.25n {vdd} 3551.45n 0)
vip3 ip3 0 pwl(0 0 707.5n 0 707.7n {vdd} 1020n {vdd} 1020.2n 0 1707.5n 0 1707.7n {vdd} 1770n {vdd} 1770.2n 0 2707.5n 0 2707.7n {vdd} 2770n {vdd} 2770.2n 0 3457.5n 0 3457.7n {vdd} 3488.75n {vdd} 3488.95n 0)
vip2 ip2 0 pwl(0 {vdd} 270n {vdd} 270.2n 0 770n 0 770.2n {vdd} 832.5n {vdd} 832.7n 0 1770n 0 1770.2n {vdd} 2270n {vdd} 2270.2n 0 2770n 0 2770.2n {vdd} 2832.5n {vdd} 2832.7n 0 3395n 0 3395.2n {vdd} 3426.25n {vdd} 3426.45n 0)
vip1 ip1 0 pwl(0 {vdd} 270n {vdd} 270.2n 0 832.5n 0 832.7n {vdd} 1020n {vdd} 1020.2n 0 1832.5n 0 1832.7n {vdd} 1895n {vdd} 1895.2n 0 2832.5n 0 2832.7n {vdd} 2895n {vdd} 2895.2n 0 3332.5n 0 3332.7n {vdd} 3363.75n {vdd} 3363.95n 0)
vip0 ip0 0 pwl(0 {vdd} 270n {vdd} 270.2n 0 895n 0 895.2n {vdd} 957.5n {vdd} 957.7n 0 1895n 0 1895.2n {vdd} 2270n {vdd} 2270.2n 0 2895n 0 2895.2n {vdd} 2957.5n {vdd} 2957.7n 0 3270n 0 3270.2n {vdd} 3301.25n {vdd} 3301.45n 0)
vin10 in10 0 pwl(0 0 332.5n 0 332.7n {vdd} 1020n {vdd} 1020.2n 0 2332.5n 0 2332.7n {vdd} 3020n {vdd} 3020.2n 0 3895n 0 3895.2n {vdd} 3926.25n {vdd} 3926.45n 0)
vin9 in9 0 pwl(0 {vdd} 332.5n {vdd} 332.7n 0 1020n 0 1020.2n {vdd} 1332.5n {vdd} 1332.7n 0 1395n 0 1395.2n {vdd} 2332.5n {vdd} 2332.7n 0 2395n 0 2395.2n {vdd} 3832.5n {vdd} 3832.7n 0 3863.75n 0 3863.95n {vdd})
vin8 in8 0 pwl(0 {vdd} 395n {vdd} 395.2n 0 457.5n 0 457.7n {vdd} 1395n {vdd} 1395.2n 0 2020n 0 2020.2n {vdd} 2395n {vdd} 2395.2n 0 2457.5n 0 2457.7n {vdd} 3770n {vdd} 3770.2n 0 3801.25n 0 3801.45n {vdd})
vin7 in7 0 pwl(0 {vdd} 457.5n {vdd} 457.7n 0 1020n 0 1020.2n {vdd} 1457.5n {vdd} 1457.7n 0 1520n 0 1520.2n {vdd} 2457.5n {vdd} 2457.7n 0 2520n 0 2520.2n {vdd} 3707.5n {vdd} 3707.7n 0 3738.75n 0 3738.95n {vdd})
vin6 in6 0 pwl(0 {vdd} 520n {vdd} 520.2n 0 582.5n 0 582.7n {vdd} 1520n {vdd} 1520.2n 0 2020n 0 2020.2n {vdd} 2520n {vdd} 2520.2n 0 2582.5n 0 2582.7n {vdd} 3645n {vdd} 3645.2n 0 3676.25n 0 3676.45n {vdd})
vin5 in5 0 pwl(0 0 332.5n 0 332.7n {vdd} 582.5n {vdd} 582.7n 0 1332.5n 0 1332.7n {vdd} 1582.5n {vdd} 1582.7n 0 1645n 0 1645.2n {vdd} 2020n {vdd} 2020.2n 0 2332.5n 0 2332.7n {vdd} 2582.5n {vdd} 2582.7n 0 2645n 0 2645.2n {vdd} 3020n {vdd} 3020.2n 0 3582.5n 0 3582.7n {vdd} 3613.75n {vdd} 3613.95n 0)
vin4 in4 0 pwl(0 {vdd} 332.5n {vdd} 332.7n 0 582.5n 0 582.7n {vdd} 645n {vdd} 645.2n 0 707.5n 0 707.7n {vdd} 1332.5n {vdd} 1332.7n 0 1582.5n 0 1582.7n {vdd} 1645n {vdd} 1645.2n 0 2020n 0 2020.2n {vdd} 2332.5n {vdd} 2332.7n 0 2582.5n 0 2582.7n {vdd} 2645n {vdd} 2645.2n 0 2707.5n 0 2707.7n {vdd} 3520n {vdd} 3520.2n 0 3551.25n 0 3551.45n {vdd})
vin3 in3 0 pwl(0 {vdd} 707.5n {vdd} 707.7n 0 1020n 0 1020.2n {vdd} 1707.5n {vdd} 1707.7n 0 1770n 0 1770.2n {vdd} 2707.5n {vdd} 2707.7n 0 2770n 0 2770.2n {vdd} 3457.5n {vdd} 3457.7n 0 3488.75n 0 3488.95n {vdd})
vin2 in2 0 pwl(0 {vdd} 770n {vdd} 770.2n 0 832.5n 0 832.7n {vdd} 1770n {vdd} 1770.2n 0 2020n 0 2020.2n {vdd} 2770n {vdd} 2770.2n 0 2832.5n 0 2832.7n {vdd} 3395n {vdd} 3395.2n 0 3426.25n 0 3426.45n {vdd})
vin1 in1 0 pwl(0 {vdd} 832.5n {vdd} 832.7n 0 1020n 0 1020.2n {vdd} 1832.5n {vdd} 1832.7n 0 1895n 0 1895.2n {vdd} 2832.5n {vdd} 2832.7n 0 2895n 0 2895.2n {vdd} 3332.5n {vdd} 3332.7n 0 3363.75n 0 3363.95n {vdd})
vin0 in0 0 pwl(0 {vdd} 895n {vdd} 895.2n 0 957.5n 0 957.7n {vdd} 1895n {vdd} 1895.2n 0 2020n 0 2020.2n {vdd} 2895n {vdd} 2895.2n 0 2957.5n 0 2957.7n {vdd} 3270n {vdd} 3270.2n 0 3301.25n 0 3301.45n {vdd})
vsample sample 0 pwl(0 {vdd} 207.5n {vdd} 207.7n 0 1020n 0 1020.2n {vdd} 1207.5n {vdd} 1207.7n 0 2020n 0 2020.2n {vdd} 2207.5n {vdd} 2207.7n 0 3020n 0 3020.2n {vdd} 3207.5n {vdd} 3207.7n 0)
vsample_b sample_b 0 pwl(0 0 207.5n 0 207.7n {vdd} 1020n {vdd} 1020.2n 0 1207.5n 0 1207.7n {vdd} 2020n {vdd} 2020.2n 0 2207.5n 0 2207.7n {vdd} 3020n {vdd} 3020.2n 0 3207.5n 0 3207.7n {vdd})

.control
save v(top_p) v(top_n) v(lsb_p) v(lsb_n) v(vref) v(vref_pin) v(vdda_pin)
+ v(ip10) v(in10) v(ip4) v(in4)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(bp10)
+ v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bn7) v(bn8) v(bn9) v(bn10)
+ i(vvref) i(vvdda)
tran 0.05n 4400n 0 0.1n

let period = 62.5e-9
let first = 20e-9
let vd = v(top_p) - v(top_n)
meas tran vdd_level find v(vdda_pin) at=1n
meas tran vref_level find v(vref_pin) at=1n

* settling and reference droop after each falling edge that precedes a decision
let settle_ns = 0
let vref_droop_mv = 0
foreach e 4 5 6 7 8 9 10 11 12 13 14 20 21 22 23 24 25 26 27 28 29 30 36 37 38 39 40 41 42 43 44 45 46
  let t0 = first + period*$e
  let tmid = t0 + 31e-9
  let tend = t0 + 62e-9
  meas tran vfin find vd at=$&tend
  meas tran vrmid find v(vref) at=$&tmid
  meas tran vrfin find v(vref) at=$&tend
  let late = vecmax(time*(time gt t0)*(time lt tend)*(abs(vd - vfin) gt 0.59e-3))
  let s = (late - t0)*1e9
  let settle_ns = (s gt settle_ns)*s + (s le settle_ns)*settle_ns
  let droop = abs(vrmid - vrfin)*1e3
  let vref_droop_mv = (droop gt vref_droop_mv)*droop + (droop le vref_droop_mv)*vref_droop_mv
end

* logic edge to bottom plate, largest loads on both edges
let vhalf = vdd_level/2
let rhalf = vref_level/2
meas tran d1 trig v(ip10) val=$&vhalf rise=1 from=1019n targ v(bp10) val=$&rhalf fall=1 from=1019n
meas tran d2 trig v(ip10) val=$&vhalf fall=1 from=330n targ v(bp10) val=$&rhalf rise=1 from=330n
meas tran d3 trig v(in10) val=$&vhalf rise=1 from=330n targ v(bn10) val=$&rhalf fall=1 from=330n
meas tran d4 trig v(ip4) val=$&vhalf rise=1 from=330n targ v(bp4) val=$&rhalf fall=1 from=330n
meas tran d5 trig v(in4) val=$&vhalf fall=1 from=330n targ v(bn4) val=$&rhalf rise=1 from=330n
let delays = vector(5)
let delays[0] = d1
let delays[1] = d2
let delays[2] = d3
let delays[3] = d4
let delays[4] = d5
let delay_ns = vecmax(delays)*1e9

* conversions 2 and 3, so the averages are the power at 1 MS/s
meas tran ivref avg i(vvref) from=1019n to=3019n
meas tran ivdda avg i(vvdda) from=1019n to=3019n
let power_vref_uw = -ivref*vref_level*1e6
let power_vdda_uw = -ivdda*vdd_level*1e6

* inputs frozen after 3926 ns
meas tran ileak_ref avg i(vvref) from=4100n to=4400n
meas tran ileak_dd avg i(vvdda) from=4100n to=4400n
let leakage_na = -(ileak_ref + ileak_dd)*1e9

* weights from the scan, one msb unit taken as 32 LSB
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let ta = first + period*(52 + $k) - 0.5e-9
  let tb = ta + period/2
  let tc = tb + period/2
  meas tran va find vd at=$&ta
  meas tran vb find vd at=$&tb
  meas tran vc find vd at=$&tc
  let step$k = (abs(vb - va) + abs(vc - vb))/2
end
let unit = (step5 + step6 + step7 + step8 + step9 + step10)/31
let w_d0 = 32*step0/unit
let w_d1 = 32*step1/unit
let w_d2 = 32*step2/unit
let w_d3 = 32*step3/unit
let w_d4 = 32*step4/unit
let w_d5 = 32*step5/unit
let w_d6 = 32*step6/unit
let w_d7 = 32*step7/unit
let w_d8 = 32*step8/unit
let w_d9 = 32*step9/unit
let w_d10 = 32*step10/unit
let lsb_group_lsb = w_d0 + w_d1 + w_d2 + w_d3 + w_d4
* differential top-plate swing over the whole code range against 2 VREF
let array_gain = (step0 + step1 + step2 + step3 + step4 + unit*31)*1024/(2*vref_level*1023)

* node extremes, top and bottom plates, then the lsb nodes
let node_min_v = vecmin(v(top_p))
let node_max_v = vecmax(v(top_p))
foreach n top_n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10
  let lo = vecmin(v($n))
  let hi = vecmax(v($n))
  let node_min_v = (lo lt node_min_v)*lo + (lo ge node_min_v)*node_min_v
  let node_max_v = (hi gt node_max_v)*hi + (hi le node_max_v)*node_max_v
end
let lsb_min_v = vecmin(v(lsb_n))
let lsb_max_v = vecmax(v(lsb_p))

* reference ringing, peak to peak
meas tran vref_lo min v(vref) from=1019n to=3019n
meas tran vref_hi max v(vref) from=1019n to=3019n
let vref_pp_mv = (vref_hi - vref_lo)*1e3

print settle_ns vref_droop_mv delay_ns power_vref_uw power_vdda_uw leakage_na
print w_d0 w_d1 w_d2 w_d3 w_d4 w_d5 w_d6 w_d7 w_d8 w_d9 w_d10 lsb_group_lsb array_gain
print node_min_v node_max_v lsb_min_v lsb_max_v vref_pp_mv
.endc

.end

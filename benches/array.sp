ANIDI capacitor array, both sides extracted: differential top-plate voltage at 8 codes against the endpoint line

* slots of 10 ns from 10 ns hold codes 0, 1023, 127, 128, 255, 256, 511, 512, 767 and 895, then
* each bit alone from d0 to d10
* A set bit puts the P plate at vref and the N plate at 0. d10 is set from code 512 and the rest
* fills d9 to d5 before the binary lsb part, so that 127, 255 and 511 hold 31 in the lsb part
* against the next msb weight. Until the first code the plates stand as in tracking (the msb part
* of code 512, the lsb plates at vref) while top is held at vref/2 and lsb at vref.

xcdacp top_p lsb_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 0 cdac
xcdacn top_n lsb_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 0 cdac

* precharge switches, open from 9 ns
vcm cm 0 {vref/2}
vreference reference 0 {vref}
vprecharge precharge 0 pwl(0 {vdd} 8.8n {vdd} 9n 0)
stop_p top_p cm precharge 0 switch
stop_n top_n cm precharge 0 switch
slsb_p lsb_p reference precharge 0 switch
slsb_n lsb_n reference precharge 0 switch
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* bottom-plate drivers
vp0 dp0 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 90n 0 90.2n {vref} 120n {vref} 120.2n 0)
rp0 dp0 bp0 200
vp1 dp1 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 90n 0 90.2n {vref} 110n {vref} 110.2n 0 120n 0 120.2n {vref} 130n {vref} 130.2n 0)
rp1 dp1 bp1 200
vp2 dp2 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 90n 0 90.2n {vref} 110n {vref} 110.2n 0 130n 0 130.2n {vref} 140n {vref} 140.2n 0)
rp2 dp2 bp2 200
vp3 dp3 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 90n 0 90.2n {vref} 110n {vref} 110.2n 0 140n 0 140.2n {vref} 150n {vref} 150.2n 0)
rp3 dp3 bp3 200
vp4 dp4 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 90n 0 90.2n {vref} 110n {vref} 110.2n 0 150n 0 150.2n {vref} 160n {vref} 160.2n 0)
rp4 dp4 bp4 200
vp5 dp5 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 30n {vref} 30.2n 0 160n 0 160.2n {vref} 170n {vref} 170.2n 0)
rp5 dp5 bp5 200
vp6 dp6 0 pwl(0 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 90n {vref} 90.2n 0 170n 0 170.2n {vref} 180n {vref} 180.2n 0)
rp6 dp6 bp6 200
vp7 dp7 0 pwl(0 0 20n 0 20.2n {vref} 40n {vref} 40.2n 0 50n 0 50.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 180n 0 180.2n {vref} 190n {vref} 190.2n 0)
rp7 dp7 bp7 200
vp8 dp8 0 pwl(0 0 20n 0 20.2n {vref} 30n {vref} 30.2n 0 40n 0 40.2n {vref} 60n {vref} 60.2n 0 70n 0 70.2n {vref} 80n {vref} 80.2n 0 100n 0 100.2n {vref} 110n {vref} 110.2n 0 190n 0 190.2n {vref} 200n {vref} 200.2n 0)
rp8 dp8 bp8 200
vp9 dp9 0 pwl(0 0 20n 0 20.2n {vref} 30n {vref} 30.2n 0 60n 0 60.2n {vref} 80n {vref} 80.2n 0 90n 0 90.2n {vref} 110n {vref} 110.2n 0 200n 0 200.2n {vref} 210n {vref} 210.2n 0)
rp9 dp9 bp9 200
vp10 dp10 0 pwl(0 {vref} 10n {vref} 10.2n 0 20n 0 20.2n {vref} 30n {vref} 30.2n 0 80n 0 80.2n {vref} 110n {vref} 110.2n 0 210n 0 210.2n {vref})
rp10 dp10 bp10 200
vn0 dn0 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 90n {vref} 90.2n 0 120n 0 120.2n {vref})
rn0 dn0 bn0 200
vn1 dn1 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 90n {vref} 90.2n 0 110n 0 110.2n {vref} 120n {vref} 120.2n 0 130n 0 130.2n {vref})
rn1 dn1 bn1 200
vn2 dn2 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 90n {vref} 90.2n 0 110n 0 110.2n {vref} 130n {vref} 130.2n 0 140n 0 140.2n {vref})
rn2 dn2 bn2 200
vn3 dn3 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 90n {vref} 90.2n 0 110n 0 110.2n {vref} 140n {vref} 140.2n 0 150n 0 150.2n {vref})
rn3 dn3 bn3 200
vn4 dn4 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 90n {vref} 90.2n 0 110n 0 110.2n {vref} 150n {vref} 150.2n 0 160n 0 160.2n {vref})
rn4 dn4 bn4 200
vn5 dn5 0 pwl(0 0 10n 0 10.2n {vref} 20n {vref} 20.2n 0 30n 0 30.2n {vref} 160n {vref} 160.2n 0 170n 0 170.2n {vref})
rn5 dn5 bn5 200
vn6 dn6 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 90n 0 90.2n {vref} 170n {vref} 170.2n 0 180n 0 180.2n {vref})
rn6 dn6 bn6 200
vn7 dn7 0 pwl(0 {vref} 20n {vref} 20.2n 0 40n 0 40.2n {vref} 50n {vref} 50.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 180n {vref} 180.2n 0 190n 0 190.2n {vref})
rn7 dn7 bn7 200
vn8 dn8 0 pwl(0 {vref} 20n {vref} 20.2n 0 30n 0 30.2n {vref} 40n {vref} 40.2n 0 60n 0 60.2n {vref} 70n {vref} 70.2n 0 80n 0 80.2n {vref} 100n {vref} 100.2n 0 110n 0 110.2n {vref} 190n {vref} 190.2n 0 200n 0 200.2n {vref})
rn8 dn8 bn8 200
vn9 dn9 0 pwl(0 {vref} 20n {vref} 20.2n 0 30n 0 30.2n {vref} 60n {vref} 60.2n 0 80n 0 80.2n {vref} 90n {vref} 90.2n 0 110n 0 110.2n {vref} 200n {vref} 200.2n 0 210n 0 210.2n {vref})
rn9 dn9 bn9 200
vn10 dn10 0 pwl(0 0 10n 0 10.2n {vref} 20n {vref} 20.2n 0 30n 0 30.2n {vref} 80n {vref} 80.2n 0 110n 0 110.2n {vref} 210n {vref} 210.2n 0)
rn10 dn10 bn10 200

.control
save v(top_p) v(top_n)
tran 0.05n 220n
let vd = v(top_p) - v(top_n)
meas tran vzero find vd at=19.5n
meas tran vfull find vd at=29.5n
let lsb = (vfull - vzero)/1023

* endpoint error at each code
let code_error_lsb = 0
let t = 39.5e-9
foreach code 127 128 255 256 511 512 767 895
  meas tran vcode find vd at=$&t
  let error_$code = (vcode - vzero)/lsb - $code
  let size = abs(error_$code)
  let code_error_lsb = (size gt code_error_lsb)*size + (size le code_error_lsb)*code_error_lsb
  let t = t + 10e-9
end

* weight of each bit
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  meas tran vbit find vd at=$&t
  let w_d$bit = (vbit - vzero)/lsb
  let t = t + 10e-9
end
let lsb_group_lsb = w_d0 + w_d1 + w_d2 + w_d3 + w_d4
let msb_group_lsb = w_d5 + w_d6 + w_d7 + w_d8 + w_d9 + w_d10
let lsb_mv = lsb*1e3

* share of each bit in its own sub-array of 31 units
* A scale error of the whole lsb sub-array (the bridge) cancels here, while a plate that couples
* into one bit shows as that bit's difference.
let share_error_lsb = 0
let units = 1
foreach bit 0 1 2 3 4 5 6
  if $bit lt 5
    let share_d$bit = units*lsb_group_lsb/31
    let units = 2*units
  else
    let share_d$bit = msb_group_lsb/31
  end
  let difference_d$bit = w_d$bit - share_d$bit
  let size = abs(difference_d$bit)
  let share_error_lsb = (size gt share_error_lsb)*size + (size le share_error_lsb)*share_error_lsb
end

print code_error_lsb lsb_mv
print error_127 error_128 error_255 error_256 error_511 error_512 error_767 error_895
print w_d0 w_d1 w_d2 w_d3 w_d4 w_d5 w_d6 w_d7 w_d8 w_d9 w_d10 lsb_group_lsb
print share_error_lsb msb_group_lsb
print share_d0 share_d1 share_d2 share_d3 share_d4 share_d5 share_d6
print difference_d0 difference_d1 difference_d2 difference_d3 difference_d4 difference_d5 difference_d6
.endc

.end

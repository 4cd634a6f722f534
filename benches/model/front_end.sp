front end at the dc inputs: top-plate difference at the first comparison, after the first step and near balance
.include $ROOT/spice/anidi_core.sp
.include $ROOT/benches/supplies.inc

* falling clock edges cross half VDDA at 31.35 ns + n * 62.5 ns, with edge 1 first. The logic
* follows them by 0.32 ns (20 ps bridge, 300 ps sequencer) with 0.2 ns edges, as in the converter.
.param lag=0.32n
.param t1={31.35n+lag} t3={t1+125n} t4={t1+187.5n} t5={t1+250n} t6={t1+312.5n}
.param trelease={187.6n+lag}

vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)

* clamp, sampling and compare enable; the top plates are clamped from the start, as after edge 0
vtrack track 0 pwl(0 {vdd} {t3} {vdd} {t3+0.2n} 0)
vsample sample 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {trelease} {vdd} {trelease+0.2n} 0)
ven en 0 pwl(0 0 {t4} 0 {t4+0.2n} {vdd})

* edge groups of the trial register
vlsb_window lsb_window 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd} {t4} {vdd} {t4+0.2n} 0)
vafter5 after5 0 pwl(0 0 {t5} 0 {t5+0.2n} {vdd})
vlate late 0 pwl(0 0 {t6} 0 {t6+0.2n} 1)

* settings altered between frames: input fraction, first decision, dither and the balancing code
vfrac frac 0 0
vkeep keep 0 1
vdither0 dither0 0 0
vdither1 dither1 0 0
vdither2 dither2 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 0
vcode9 code9 0 0
vcode10 code10 0 0

* trial bits up to edge 6. The start code (d10, d5) stands from the previous frame, the P-side LSB
* plates take d4, d3 and the dither from edge 1 to edge 4, and edge 5 applies d10, clears d5, sets d4
* and d9.
btrial_p10 trial_p10 0 v={vdd}-(1-v(keep))*v(after5)
btrial_n10 trial_n10 0 v=(1-v(keep))*v(after5)
btrial_p9 trial_p9 0 v=v(after5)
btrial_n9 trial_n9 0 v={vdd}-v(after5)
vtrial_p8 trial_p8 0 0
vtrial_p7 trial_p7 0 0
vtrial_p6 trial_p6 0 0
vtrial_n8 trial_n8 0 {vdd}
vtrial_n7 trial_n7 0 {vdd}
vtrial_n6 trial_n6 0 {vdd}
btrial_p5 trial_p5 0 v={vdd}-v(after5)
btrial_n5 trial_n5 0 v=v(after5)
btrial_p4 trial_p4 0 v=v(lsb_window)+v(after5)
btrial_n4 trial_n4 0 v={vdd}-v(after5)
btrial_p3 trial_p3 0 v=v(lsb_window)
btrial_p2 trial_p2 0 v=v(dither2)*v(lsb_window)
btrial_p1 trial_p1 0 v=v(dither1)*v(lsb_window)
btrial_p0 trial_p0 0 v=v(dither0)*v(lsb_window)
vtrial_n3 trial_n3 0 {vdd}
vtrial_n2 trial_n2 0 {vdd}
vtrial_n1 trial_n1 0 {vdd}
vtrial_n0 trial_n0 0 {vdd}

* edge 6 puts the whole array at a code that leaves the top plates within a few mV of balance, as
* after the last decision, and the N array at its complement
btp0 tp0 0 v=v(trial_p0)*(1-v(late))+{vdd}*v(code0)*v(late)
btp1 tp1 0 v=v(trial_p1)*(1-v(late))+{vdd}*v(code1)*v(late)
btp2 tp2 0 v=v(trial_p2)*(1-v(late))+{vdd}*v(code2)*v(late)
btp3 tp3 0 v=v(trial_p3)*(1-v(late))+{vdd}*v(code3)*v(late)
btp4 tp4 0 v=v(trial_p4)*(1-v(late))+{vdd}*v(code4)*v(late)
btp5 tp5 0 v=v(trial_p5)*(1-v(late))+{vdd}*v(code5)*v(late)
btp6 tp6 0 v=v(trial_p6)*(1-v(late))+{vdd}*v(code6)*v(late)
btp7 tp7 0 v=v(trial_p7)*(1-v(late))+{vdd}*v(code7)*v(late)
btp8 tp8 0 v=v(trial_p8)*(1-v(late))+{vdd}*v(code8)*v(late)
btp9 tp9 0 v=v(trial_p9)*(1-v(late))+{vdd}*v(code9)*v(late)
btp10 tp10 0 v=v(trial_p10)*(1-v(late))+{vdd}*v(code10)*v(late)
btn0 tn0 0 v=v(trial_n0)*(1-v(late))+{vdd}*(1-v(code0))*v(late)
btn1 tn1 0 v=v(trial_n1)*(1-v(late))+{vdd}*(1-v(code1))*v(late)
btn2 tn2 0 v=v(trial_n2)*(1-v(late))+{vdd}*(1-v(code2))*v(late)
btn3 tn3 0 v=v(trial_n3)*(1-v(late))+{vdd}*(1-v(code3))*v(late)
btn4 tn4 0 v=v(trial_n4)*(1-v(late))+{vdd}*(1-v(code4))*v(late)
btn5 tn5 0 v=v(trial_n5)*(1-v(late))+{vdd}*(1-v(code5))*v(late)
btn6 tn6 0 v=v(trial_n6)*(1-v(late))+{vdd}*(1-v(code6))*v(late)
btn7 tn7 0 v=v(trial_n7)*(1-v(late))+{vdd}*(1-v(code7))*v(late)
btn8 tn8 0 v=v(trial_n8)*(1-v(late))+{vdd}*(1-v(code8))*v(late)
btn9 tn9 0 v=v(trial_n9)*(1-v(late))+{vdd}*(1-v(code9))*v(late)
btn10 tn10 0 v=v(trial_n10)*(1-v(late))+{vdd}*(1-v(code10))*v(late)

* input through 1 kOhm a side, as in the dc bench
bsource_p source_p 0 v={vref/2}+{vref/2}*v(frac)
bsource_n source_n 0 v={vref/2}-{vref/2}*v(frac)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

xcore vinp vinn vref vdda 0 clk en sample track
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 q qb anidi_core

.save v(vinp) v(vinn) v(track) v(q) v(xcore.top_p) v(xcore.top_n)

.control
* the dc inputs at zero dither, then the first of them again at full dither, each with the raw code
* that the model gives it on the first drawn array
* negative entries are bracketed, because compose reads a bare minus sign as a subtraction
compose fractions values (-0.995833) (-0.711310) (-0.426786) (-0.142262) 0.142262 0.426786 0.711310 0.995833 0.142262
compose dithered values 0 0 0 0 0 0 0 0 1
compose balancing values 13 283 552 852 1186 1455 1756 2026 1190
let count = length(fractions)
let k = 0
while k lt count
  let x = fractions[k]
  let keep = x gt 0
  let bits = dithered[k]
  alter vfrac dc = $&x
  alter vkeep dc = $&keep
  alter vdither0 dc = $&bits
  alter vdither1 dc = $&bits
  alter vdither2 dc = $&bits
  let word = balancing[k]
  let bit = 0
  while bit lt 11
    let level = word - 2 * floor(word / 2)
    alter vcode$&bit dc = $&level
    let word = floor(word / 2)
    let bit = bit + 1
  end
  tran 0.1n 378n 0 1n
  let half = 0.5 * v(track)[0]

  * a failed meas keeps its old value, so every value is reset first and checked afterwards
  let tsample = 99
  let vp = 99
  let vn = 0
  let first_p = 99
  let first_n = 0
  let second_p = 99
  let second_n = 0
  let balanced_p = 99
  let balanced_n = 0
  let decided = 99
  meas tran tsample when v(track)=$&half fall=1
  let tfirst = tsample + 91.5n
  let tsecond = tfirst + 62.5n
  let tbalanced = tfirst + 125n
  let tdecided = tfirst + 30n
  meas tran vp find v(vinp) at=$&tsample
  meas tran vn find v(vinn) at=$&tsample
  meas tran first_p find v(xcore.top_p) at=$&tfirst
  meas tran first_n find v(xcore.top_n) at=$&tfirst
  meas tran second_p find v(xcore.top_p) at=$&tsecond
  meas tran second_n find v(xcore.top_n) at=$&tsecond
  meas tran balanced_p find v(xcore.top_p) at=$&tbalanced
  meas tran balanced_n find v(xcore.top_n) at=$&tbalanced
  meas tran decided find v(q) at=$&tdecided
  let input = vp - vn
  let first = first_p - first_n
  let second = second_p - second_n
  let balanced = balanced_p - balanced_n
  let kept = decided gt half
  let missing = (tsample gt 50) + (vp gt 50) + (first_p gt 50) + (second_p gt 50) + (balanced_p gt 50) + (decided gt 50)
  echo "front_input_$&k = $&input"
  echo "front_first_$&k = $&first"
  echo "front_second_$&k = $&second"
  echo "front_balanced_$&k = $&balanced"
  let code = balancing[k]
  echo "front_code_$&k = $&code"
  echo "front_keep_$&k = $&keep"
  echo "front_kept_$&k = $&kept"
  echo "front_missing_$&k = $&missing"
  echo "front_dither_$&k = $&bits"
  echo "front_sampled_at_$&k = $&tsample"
  let k = k + 1
end
rusage totcputime
quit
.endc
.end

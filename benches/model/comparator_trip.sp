comparator trip point on floating top plates at 16 MHz, after a kept and after a cleared decision

vrail rail 0 {vdd}
rsupply rail supply_r 0.5
lsupply supply_r vdda 1n
vreference reference 0 {vref}
rvref reference vref 0.5
vcommon vcm 0 {vref/2}

* each point takes four periods, as the converter's frame from edge 0: the top plates are clamped,
* released on the next falling edge, and enable rises with the first trial one edge later. That
* trial (+/-20 mV) sets the previous decision, and the test step follows on the next falling edge.
* Logic edges lag the clock by 0.32 ns with 0.2 ns edges, as in the converter.
.param tstart={31.35n+0.32n} first=-0.5m spacing=0.05m previous=20m points=21
.csparam points={points}
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
vtrack track 0 pulse({vdd} 0 {tstart+62.5n} 0.2n 0.2n {187.3n} 250n)
ven en 0 pulse(0 {vdd} {tstart+125n} 0.2n 0.2n {124.8n} 250n)
vprevious_window previous_window 0 pulse(0 1 {tstart+125n} 0.2n 0.2n {62.3n} 250n)
vtest_window test_window 0 pulse(0 1 {tstart+187.5n} 0.2n 0.2n {62.3n} 250n)

* previous trial below zero in even points, above zero in odd ones; the test step climbs every
* second point, and both change while their windows are closed
vsign sign 0 pulse(-1 1 {tstart+260n} 0.2n 0.2n {249.8n} 500n)
blevel level 0 v={first}+{spacing}*floor((time-{tstart}-10n)/500n)

* floating top plates: 313 fF to the driven bottom plates and 11 fF to ground, as the extracted
* array's top node at tt (324 fF in all), with the core's 2 fF of wire
bdrive_p drive_p 0 v={vref/2}+0.5*({previous}*v(sign)*v(previous_window)+v(level)*v(test_window))
bdrive_n drive_n 0 v={vref/2}-0.5*({previous}*v(sign)*v(previous_window)+v(level)*v(test_window))
carray_p drive_p top_p 313f
carray_n drive_n top_n 313f
cground_p top_p 0 13f
cground_n top_n 0 13f
clsb_p lsb_p 0 300f
clsb_n lsb_n 0 300f
xclamp top_p top_n lsb_p lsb_n vcm vref track vdda 0 top_switch

* a decision keeps its bit when top_n stands above top_p, as in the core
xcmp top_n top_p clk en outp outn vdda 0 comparator
xlatch outp outn q qb vdda 0 output_latch
cq q 0 5f

* at the default reltol a decision within 0.5 mV of the trip came out either way, up to 15 times in
* one series; at 1e-4 each series changes once
.option reltol=1e-4
.save v(q) v(top_p) v(top_n) v(rail)
.tran 0.1n {tstart+points*500n} 0 0.5n

.control
run
let half = v(rail)[0] / 2
let blocks = 2 * points
let difference = vector(blocks) * 0
let kept = vector(blocks) * 0
let before = vector(blocks) * 0
let failed = vector(blocks) * 0

* a failed meas keeps its old value, so every reading starts from an impossible one
let b = 0
while b lt blocks
  let tread = 248.1n + b * 250n
  let tkept = 280.35n + b * 250n
  let tbefore = 217.85n + b * 250n
  let held_p = 99
  let held_n = 0
  let decided = 99
  let earlier = 99
  meas tran held_p find v(top_p) at=$&tread
  meas tran held_n find v(top_n) at=$&tread
  meas tran decided find v(q) at=$&tkept
  meas tran earlier find v(q) at=$&tbefore
  let difference[b] = held_p - held_n
  let kept[b] = decided gt half
  let before[b] = earlier gt half
  let failed[b] = (decided gt 50) + (earlier gt 50) + (held_p gt 50) + (held_n gt 50)
  let b = b + 1
end

* each previous decision must be the one its trial asks for. Each series must start kept and end
* cleared, and the trip is read where it would change if the kept points all came first, so that a
* lone decision against the trend moves it by half a step and no more.
let wrong = 0
let kept_after_keep = 0
let kept_after_clear = 0
let changes_after_keep = 0
let changes_after_clear = 0
let b = 0
while b lt blocks
  let odd = b - 2 * floor(b / 2)
  let wrong = wrong + (before[b] eq odd) + failed[b]
  let kept_after_keep = kept_after_keep + kept[b] * (1 - odd)
  let kept_after_clear = kept_after_clear + kept[b] * odd
  if b gt 1
    let changes_after_keep = changes_after_keep + (kept[b] ne kept[b - 2]) * (1 - odd)
    let changes_after_clear = changes_after_clear + (kept[b] ne kept[b - 2]) * odd
  end
  let b = b + 1
end
let ends = kept[0] + kept[1] + (1 - kept[blocks - 2]) + (1 - kept[blocks - 1])
print wrong ends changes_after_keep changes_after_clear kept_after_keep kept_after_clear
if wrong eq 0
  if ends eq 4
    let low = 2 * (kept_after_keep - 1)
    let after_keep = (difference[low] + difference[low + 2]) / 2
    let low = 2 * (kept_after_clear - 1) + 1
    let after_clear = (difference[low] + difference[low + 2]) / 2
    let trip_after_keep_mv = 1000 * after_keep
    let trip_after_clear_mv = 1000 * after_clear
    let trip_mv = 500 * (after_keep + after_clear)
    print trip_after_keep_mv trip_after_clear_mv trip_mv
  end
end
quit
.endc
.end

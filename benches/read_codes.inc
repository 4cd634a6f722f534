* reads the input, decisions and dither of each conversion into conversions.txt, with the top-plate
* difference 2 ns before the comparator's first and second rising edges, and the residue after the
* last decision, 2 ns before the rising edge that follows it
.control
let tend = time[length(time) - 1]
let input = vector(frames)
let residue = vector(frames)
let first = vector(frames)
let second = vector(frames)
let held = vector(frames * 11)
let rawword = vector(frames) * 0
let ditherword = vector(frames) * 0
let sampled = vector(frames)
let index = vector(frames)
let k = 0
while k lt frames
  let edge = k + 1
  meas tran tvalid when v(valid)=$&half rise=$&edge
  let window = tvalid - 900n
  meas tran tsample when v(xadc.track)=$&half fall=1 td=$&window
  let tread = tvalid + 20n
  meas tran vp find v(vinp) at=$&tsample
  meas tran vn find v(vinn) at=$&tsample
  let input[k] = vp - vn
  let sampled[k] = tsample
  let compare = 0
  while compare lt 11
    let tcompare = tsample + 91.5n + compare * 62.5n
    meas tran held_p find v(xadc.xcore.top_p) at=$&tcompare
    meas tran held_n find v(xadc.xcore.top_n) at=$&tcompare
    let held[k * 11 + compare] = held_p - held_n
    let compare = compare + 1
  end
  let first[k] = held[k * 11]
  let second[k] = held[k * 11 + 1]

  * a failed meas keeps its old value, so a residue that was not read is left at 99 V
  let residue[k] = 99
  let tresidue = tsample + 91.5n + 11 * 62.5n
  if tresidue lt tend
    let residue_p = 99
    let residue_n = 0
    meas tran residue_p find v(xadc.xcore.top_p) at=$&tresidue
    meas tran residue_n find v(xadc.xcore.top_n) at=$&tresidue
    let residue[k] = residue_p - residue_n
  end

  let bit = 0
  let weight = 1
  while bit lt 11
    meas tran level find v(raw$&bit) at=$&tread
    let rawword[k] = rawword[k] + (level gt half) * weight
    if bit lt 3
      meas tran level find v(dither$&bit) at=$&tread
      let ditherword[k] = ditherword[k] + (level gt half) * weight
    end
    let weight = weight * 2
    let bit = bit + 1
  end
  let k = k + 1
end
setplot new
let frame = tran1.index
let input = tran1.input
let instant = tran1.sampled
let raw = tran1.rawword
let dither = tran1.ditherword
let first = tran1.first
let second = tran1.second
let residue = tran1.residue
set wr_vecnames
set wr_singlescale
wrdata conversions.txt input raw dither instant first second residue
setplot new
let comparison = vector(frames * 11)
let held = tran1.held
wrdata comparisons.txt held
quit
.endc

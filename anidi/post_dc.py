from pathlib import Path

import numpy as np

from anidi import bench, codes, measure, model

ROOT = Path(__file__).resolve().parent.parent
REPEAT, SWEEP = (1, 5), [2, 3, 4, 6, 7, 8, 9, 10]
UNDER, OVER = 11, 12
LSB_PER_VOLT = 1024 / 2.4


def main():
    folder = bench.run_folder()
    inputs, raw, dither, _ = bench.conversions(folder / "conversions.txt", expected=13)
    weights, dither_weights = bench.array_weights(folder)
    values = codes.reconstruct(raw, dither, weights, dither_weights)
    ideal, _ = codes.ideal_weights()
    print("frame  input (V)  raw  dither  code (LSB)")
    for frame in range(len(values)):
        print(f"{frame:5d}  {inputs[frame]:9.4f}  {int(raw[frame] @ ideal):4d}  "
              f"{int(dither[frame] @ [1, 2, 4]):6d}  {values[frame]:10.2f}")

    error, slope, _, _ = measure.endpoint_fit(inputs[SWEEP], values[SWEEP])
    bench.figure("code_error_lsb", abs(error))
    bench.figure("front_end_gain", slope / LSB_PER_VOLT)
    bench.figure("range_vpp", (codes.FULL_SCALE + 1) / slope)
    bench.figure("lsb_array_lsb", 32 * weights[:5].sum() / weights[5])
    bench.figure("code_low", values[SWEEP[0]])
    bench.figure("code_high", values[SWEEP[-1]])

    # one input at two dithers: the raw codes move by the dither, the codes do not
    first, second = REPEAT
    shift = (raw[second] - raw[first]) @ weights
    expected = (dither[second] - dither[first]) @ dither_weights
    if abs(expected) < 2.5:
        raise bench.BenchError(f"the dither pair differs by {expected:.2f} LSB, less than 2.5")
    bench.figure("dither_shift_lsb", shift)
    bench.figure("dither_expected_lsb", expected)
    bench.figure("dither_residual_lsb", abs(shift - expected))

    bench.figure("overrange_low_raw", raw[UNDER] @ ideal)
    bench.figure("overrange_high_raw", raw[OVER] @ ideal)

    # the model at the same inputs and dither, on this run's array, front end and comparator
    first, second = bench.columns(folder / "conversions.txt", ["first", "second"])
    side = bench.side_weights(folder)
    reference = bench.vref()
    header = bench.run_header(folder)
    trip = 1e-3 * bench.simulate(folder, "comparator_offset", ROOT / "benches/blocks/comparator_offset.sp", header,
                                 folder / "cells.spice", "offset_mv")
    gain, offset, scale = model.front_end(inputs, dither, raw[:, 10], first, second, side, side, reference)
    modelled = model.convert(gain * inputs / reference + offset, dither, side, side,
                             offset=trip / (scale * reference))
    model_values = codes.reconstruct(modelled, dither, weights, dither_weights)
    print("frame  code (LSB)  model (LSB)")
    for frame in SWEEP:
        print(f"{frame:5d}  {values[frame]:10.2f}  {model_values[frame]:11.2f}")
    bench.figure("model_gain", gain)
    bench.figure("model_offset_lsb", offset * model.SPAN_CODE)
    bench.figure("model_step_scale", scale)
    bench.figure("model_trip_mv", trip * 1e3)
    bench.figure("model_error_lsb", np.max(np.abs(model_values[SWEEP] - values[SWEEP])))
    return 0


if __name__ == "__main__":
    bench.run(main, "dc")

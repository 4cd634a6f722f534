import os
from pathlib import Path

import numpy as np

from anidi import bench, codes, measure, model

ROOT = Path(__file__).resolve().parent.parent
REPEAT, SWEEP = (1, 5), [2, 3, 4, 6, 7, 8, 9, 10]
UNDER, OVER = 11, 12
LSB_PER_VOLT = 1024 / 2.4


def front_end(folder, header, cells, side, reference):
    """The front_end deck, one frame an input: input fractions and their sampled fractions near balance,
    the step scale from the first step, and the gain and offset at the first comparison."""
    printed = bench.block_values(folder, "front_end", ROOT / "benches/model/front_end.sp", header, cells, "front")
    count = len([name for name in printed if name.startswith("input_")])
    names = ("input", "first", "second", "balanced", "code", "keep", "kept", "missing", "dither")
    try:
        table = {name: np.array([printed[f"{name}_{frame}"] for frame in range(count)]) for name in names}
    except KeyError as missing:
        raise bench.BenchError(f"front_end printed no front_{missing.args[0]}") from None
    if count < 3 or np.any(table["missing"] != 0):
        raise bench.BenchError("front_end: a reading was not taken")
    if np.any(table["kept"] != table["keep"]):
        raise bench.BenchError("front_end: a first decision differs from the d10 applied after it")
    dither = np.repeat(table["dither"].astype(int)[:, None], 3, axis=1)
    first_gain, first_offset, scale = model.front_end(table["input"], dither, table["keep"].astype(int),
                                                      table["first"], table["second"], side, side, reference)
    bits = (table["code"].astype(int)[:, None] >> np.arange(codes.BITS)) & 1
    sampled = model.sampled_inputs(table["input"], dither, bits, table["balanced"], scale, side, side, reference)
    return table["input"] / reference, sampled, scale, first_gain, first_offset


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

    # model_agreement holds at the corners, so a mismatch sample skips the model's two block runs
    if os.environ.get("SIGNOFF_SEED"):
        print(f"mismatch sample {os.environ['SIGNOFF_SEED']}: the model is compared with the transistors at the corners only")
        return 0

    # the model at the same inputs and dither, built from block runs on this run's models and cells alone
    side = bench.side_weights(folder)
    reference = bench.vref()
    header = bench.run_header(folder)
    cells = folder / "cells.spice"
    points, point_sampled, scale, first_gain, first_offset = front_end(folder, header, cells, side, reference)
    sampled, gain, offset = model.front_end_transfer(inputs / reference, points, point_sampled)
    trips = bench.block_values(folder, "comparator_trip", ROOT / "benches/model/comparator_trip.sp", header, cells,
                               "trip")
    for name in ("mv", "after_keep_mv", "after_clear_mv"):
        if name not in trips:
            raise bench.BenchError(f"comparator_trip printed no trip_{name}")
    units = scale * reference
    print(f"front end (front_end deck): gain {gain:.5f} and offset {offset * model.SPAN_CODE:.3f} LSB near "
          f"balance, step scale {scale:.5f}; at the first comparison gain {first_gain:.5f} and offset "
          f"{first_offset * model.SPAN_CODE:.3f} LSB")
    print("input fraction  sampled less the line (LSB)")
    for point, value in zip(points, point_sampled):
        print(f"{point:14.5f}  {(value - gain * point - offset) * model.SPAN_CODE:27.3f}")
    print(f"comparator trip (comparator_trip deck): {trips['after_keep_mv']:.3f} mV after a kept decision, "
          f"{trips['after_clear_mv']:.3f} mV after a cleared one")

    modelled = model.convert(sampled, dither, side, side, offset=1e-3 * trips["mv"] / units,
                             offset_after=(1e-3 * trips["after_clear_mv"] / units,
                                           1e-3 * trips["after_keep_mv"] / units))
    model_values = codes.reconstruct(modelled, dither, weights, dither_weights)

    # residue after the last decision, and the codes it leaves unquantised
    residue = bench.columns(folder / "conversions.txt", ["residue"])[0]
    if np.any(np.abs(residue[SWEEP]) > 1.0):
        raise bench.BenchError("a residue after the last decision was not read")
    model_residue = model.residue(sampled, dither, modelled, side, side) * units
    lsb_per_unit = codes.FULL_SCALE / (2 * side).sum()
    unquantised = values - residue / units * lsb_per_unit
    model_unquantised = model_values - model_residue / units * lsb_per_unit
    print("frame  code (LSB)  model (LSB)  raw  model raw  residue (mV)  model residue (mV)  "
          "unquantised (LSB)  model unquantised (LSB)")
    for frame in SWEEP:
        print(f"{frame:5d}  {values[frame]:10.2f}  {model_values[frame]:11.2f}  {int(raw[frame] @ ideal):4d}  "
              f"{int(modelled[frame] @ ideal):9d}  {residue[frame] * 1e3:12.3f}  {model_residue[frame] * 1e3:18.3f}  "
              f"{unquantised[frame]:17.3f}  {model_unquantised[frame]:23.3f}")

    bench.figure("model_gain", gain)
    bench.figure("model_offset_lsb", offset * model.SPAN_CODE)
    bench.figure("model_step_scale", scale)
    bench.figure("model_trip_mv", trips["mv"])
    bench.figure("model_trip_after_keep_mv", trips["after_keep_mv"])
    bench.figure("model_trip_after_clear_mv", trips["after_clear_mv"])
    bench.figure("model_residue_mv", np.max(np.abs(residue[SWEEP] - model_residue[SWEEP])) * 1e3)
    bench.figure("model_raw_error_lsb", np.max(np.abs((modelled[SWEEP] - raw[SWEEP]) @ ideal)))
    bench.figure("model_residue_error_lsb", np.max(np.abs(model_unquantised[SWEEP] - unquantised[SWEEP])))
    bench.figure("model_error_lsb", np.max(np.abs(model_values[SWEEP] - values[SWEEP])))
    return 0


if __name__ == "__main__":
    bench.run(main, "dc")

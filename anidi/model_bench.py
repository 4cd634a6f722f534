"""Model bench: block parameters simulated at the corner, then 100 mismatch seeds of a calibrated sine."""
import argparse
import os
from pathlib import Path

import numpy as np

from anidi import bench, codes, estimator, measure, model

ROOT = Path(__file__).resolve().parent.parent
SEEDS = 100
REACHED = 95
LONG_RECORD = 1 << 22

# a prime far from p / q of the sample rate, and far from a whole number of cycles in the LFSR's
# period of 65535 conversions. Near either, the dither meets the same input phases again and again
# and the learned steps settle off their truth, as d9 did by 0.24 LSB on an ideal array at 65537.
LONG_CYCLES = 1234577

# each sampled MSB bottom plate with its coupling to the top plate
SAMPLED_BITS = [f"b{bit}" for bit in range(5, 11)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise bench.BenchError(f"{name} is not set")
    return value


def array(netlist, corner):
    """Top-plate steps of one side and the capacitance that samples the input."""
    ports, caps = codes.capacitors(Path(netlist).read_text(), corner)
    side = codes.bit_weights(ports, caps)
    top = ports[0]
    sampled = sum(farad for a, b, farad in caps if {a, b} & {top} and {a, b} & set(SAMPLED_BITS))
    if sampled <= 0:
        raise bench.BenchError("no sampling capacitance found in the array")
    return side, sampled


def save_records(folder, parameters, results, after):
    """Seeds, and the spectrum and learned steps of the seed at the 95th percentile, for the datasheet."""
    with open(folder / "seeds.csv", "w") as table:
        table.write("seed,uncalibrated_db,calibrated_db,sfdr_db,settled_at\n")
        for seed, r in enumerate(results):
            table.write(f"{seed},{r[0]:.4f},{r[1]:.4f},{r[2]:.4f},{'' if r[3] is None else r[3]}\n")
    seed = int(np.argsort(after)[SEEDS - REACHED])
    fraction = model.sine_fraction()
    dither = model.dither_bits(model.lfsr_states(model.RECORD))
    _, calibrated, _, _ = model.run_seed(parameters, seed, fraction, dither)
    spectrum = np.abs(np.fft.rfft((calibrated - calibrated.mean()) * np.hanning(calibrated.size))) ** 2
    level = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    np.savetxt(folder / "spectrum.csv", level, fmt="%.2f", header=f"seed {seed}, dB against the carrier", comments="")

    # the learned steps over a record sixteen times longer, where d9 and d10 close windows too
    count = LONG_RECORD
    fraction = model.sine_fraction(count, LONG_CYCLES)
    dither = model.dither_bits(model.lfsr_states(count))
    _, _, trace, truth = model.run_seed(parameters, seed, fraction, dither)
    with open(folder / "steps.csv", "w") as table:
        table.write("bit,conversion,learned_lsb,true_lsb\n")
        for bit in estimator.CALIBRATED:
            start = estimator.jumps(trace["initial"])[bit] / estimator.ONE
            table.write(f"{bit},0,{start:.4f},{truth[bit]:.4f}\n")
            for end, learned in zip(*trace[bit]):
                table.write(f"{bit},{end + 1},{learned / estimator.ONE:.4f},{truth[bit]:.4f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise-mv", type=float, help="comparator noise in place of the simulated one")
    arguments = parser.parse_args()

    folder = bench.run_folder()
    corner = bench.corner()

    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    noise_mv = bench.simulate(folder, "comparator_noise", ROOT / "benches/comparator_noise.sp", header, netlist,
                              "noise_mv")
    # A ramp of 4 mV a period finds the trip of a pair that is hundreds of millivolts off balance, which
    # the fine steps of the dc bench's trip deck (within 0.5 mV) would not reach.
    offset_mv = bench.simulate(folder, "comparator_ramp", ROOT / "benches/model/comparator_ramp.sp", header, netlist,
                               "trip_mv")
    side, sampled = array(environment("SIGNOFF_NETLIST"), corner)
    temperature = float(environment("SIGNOFF_TEMP"))
    vref = float(environment("SIGNOFF_VREF"))

    used_mv = noise_mv if arguments.noise_mv is None else arguments.noise_mv
    parameters = model.Parameters(corner=corner, side_weights=side, sampled_farad=sampled,
                                  temperature_c=temperature, noise_v=used_mv * 1e-3,
                                  offset_v=offset_mv * 1e-3, vref=vref)
    lsb_v = 2 * vref / 1024
    print(f"comparator noise {noise_mv:.4f} mV (.noise estimate), used {used_mv:.4f} mV; "
          f"trip point {offset_mv:.1f} mV; sampled {sampled * 1e15:.1f} fF a side; "
          f"kT/C {model.ktc_sigma(sampled, temperature) / lsb_v:.3f} LSB rms")

    results = model.run_seeds(parameters, seeds=SEEDS)
    before = np.array([r[0] for r in results])
    after = np.array([r[1] for r in results])
    sfdr = np.array([r[2] for r in results])
    unsettled = sum(r[3] is None for r in results)
    settled = np.array([model.RECORD if r[3] is None else r[3] for r in results], float)
    print("seed  uncalibrated (dB)  calibrated (dB)  SFDR (dB)  settled at")
    for seed, r in enumerate(results):
        print(f"{seed:4d}  {r[0]:17.2f}  {r[1]:15.2f}  {r[2]:9.2f}  {'-' if r[3] is None else r[3]}")
    if unsettled:
        print(f"{unsettled} of {SEEDS} seeds did not settle within {model.RECORD} conversions; they count as {model.RECORD}")

    # the estimator reads a jump only within NBW / 2
    largest = {bit: max(abs(r[4][bit]) for r in results) for bit in estimator.CALIBRATED}
    reach = estimator.CLAMP / estimator.ONE
    print("largest |true jump| over the seeds: "
          + ", ".join(f"d{bit} {value:.3f} LSB" for bit, value in largest.items())
          + f"; NBW / 2 = {reach:.3f} LSB")

    save_records(folder, parameters, results, after)

    bench.figure("sndr_p95_db", measure.reached_by(after, REACHED))
    bench.figure("sndr_uncalibrated_p95_db", measure.reached_by(before, REACHED))
    bench.figure("calibration_loss_db", float(np.max(before - after)))
    bench.figure("sfdr_db", measure.reached_by(sfdr, REACHED))
    bench.figure("convergence_conversions", float(np.sort(settled)[REACHED - 1]))
    bench.figure("noise_used_mv", used_mv)
    bench.figure("largest_true_jump_lsb", max(largest.values()))
    return 0


if __name__ == "__main__":
    bench.run(main, "model")

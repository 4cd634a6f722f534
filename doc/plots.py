"""Datasheet plots from the run folders of a signoff run: python doc/plots.py [SPEC_FOLDER]."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anidi import bench, codes, measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SWEEP = [2, 3, 4, 6, 7, 8, 9, 10]
DOC = Path(__file__).resolve().parent


def figure():
    plot = plt.figure(figsize=(5.2, 3.2), dpi=100)
    return plot, plot.add_subplot(111)


def save(plot, name):
    plot.tight_layout()
    plot.savefig(DOC / name)
    plt.close(plot)


def dc_error(spec):
    plot, axes = figure()
    for corner in CORNERS:
        folder = spec / "dc" / corner
        inputs, raw, dither, _ = bench.conversions(folder / "conversions.txt", expected=13)
        weights, dither_weights = codes.netlist_weights(folder / "cells.spice", corner)
        values = codes.reconstruct(raw, dither, weights, dither_weights)
        _, _, _, residuals = measure.endpoint_fit(inputs[SWEEP], values[SWEEP])
        axes.plot(inputs[SWEEP], residuals, "o-", label=corner)
    axes.axhline(1.5, color="grey", linestyle=":")
    axes.axhline(-1.5, color="grey", linestyle=":")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code error (LSB)")
    axes.set_title("DC transfer error, extracted array, endpoint fit", fontsize=10)
    axes.legend()
    save(plot, "dc_error.png")


def seeds(folder):
    table = np.genfromtxt(folder / "seeds.csv", delimiter=",", names=True)
    return table["uncalibrated_db"], table["calibrated_db"]


def model_plots(spec):
    worst = min(CORNERS, key=lambda corner: np.sort(seeds(spec / "model" / corner)[1])[5])

    plot, axes = figure()
    for corner in CORNERS:
        before, after = seeds(spec / "model" / corner)
        line, = axes.plot(np.sort(before), ":", label=f"{corner} uncalibrated")
        axes.plot(np.sort(after), "-", color=line.get_color(), label=f"{corner} calibrated")
    axes.axhline(56, color="grey", linestyle="--")
    axes.axvline(5, color="grey", linestyle=":")
    axes.set_xlabel("seeds, in rising order")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model, 100 mismatch seeds, 2^18 conversions", fontsize=10)
    axes.legend(fontsize=7)
    save(plot, "model_seeds.png")

    folder = spec / "model" / worst
    level = np.loadtxt(folder / "spectrum.csv", skiprows=1)
    plot, axes = figure()
    axes.plot(np.arange(level.size) / (2 * (level.size - 1)), level, linewidth=0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (fs)")
    axes.set_ylabel("dB against the carrier")
    axes.set_title(f"Model at {worst}, calibrated, seed at 95%", fontsize=10)
    save(plot, "model_spectrum.png")

    table = np.genfromtxt(folder / "steps.csv", delimiter=",", names=True)
    plot, axes = figure()
    for bit in (7, 8, 9, 10):
        rows = table[table["bit"] == bit]
        line, = axes.step(np.append(rows["conversion"], 2 ** 22) / 1e6, np.append(rows["learned_lsb"], rows["learned_lsb"][-1]),
                          where="post", label=f"d{bit}")
        axes.axhline(rows["true_lsb"][0], color=line.get_color(), linestyle=":")
    axes.set_xlabel("conversions (millions)")
    axes.set_ylabel("step over 1 LSB (LSB)")
    axes.set_title(f"Model at {worst}: learned and true (dotted) steps", fontsize=10)
    axes.legend(fontsize=7)
    save(plot, "model_steps.png")


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/anidi/spec")
    dc_error(spec)
    model_plots(spec)


if __name__ == "__main__":
    main()

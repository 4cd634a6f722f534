import numpy as np

from anidi import bench, codes

SETTLED = 4


def first_code_error(values, instants):
    """First code after the longest pause against the mean of the next SETTLED codes."""
    values, instants = np.asarray(values, float), np.asarray(instants, float)
    if values.size < 2:
        raise bench.BenchError("too few conversions")
    gaps = np.diff(instants)
    pause = int(np.argmax(gaps))
    if gaps[pause] < 10 * np.median(gaps):
        raise bench.BenchError("no power-down pause between conversions")
    after = values[pause + 1:]
    if after.size < SETTLED + 1:
        raise bench.BenchError(f"{after.size} conversions after release, {SETTLED + 1} needed")
    return after[0] - np.mean(after[1:SETTLED + 1]), after


def main():
    folder = bench.run_folder()
    inputs, raw, dither, instants = bench.conversions(folder / "conversions.txt", expected=8)
    weights, dither_weights = bench.array_weights(folder)
    values = codes.reconstruct(raw, dither, weights, dither_weights)
    error, after = first_code_error(values, instants)
    print("codes after release: " + " ".join(f"{v:.2f}" for v in after))
    bench.figure("first_code_error_lsb", abs(error))
    return 0


if __name__ == "__main__":
    bench.run(main, "wakeup")

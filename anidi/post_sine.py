from anidi import bench, codes, measure

FREQUENCY = 13 / 32 * 1e6
BURST = 32


def main():
    folder = bench.run_folder()
    inputs, raw, dither, instants = bench.conversions(folder / "conversions.txt", expected=BURST + 1)
    weights, dither_weights = bench.array_weights(folder)
    values = codes.reconstruct(raw, dither, weights, dither_weights)[1:]
    amplitude, _, _ = measure.sine_fit(instants[1:], values, FREQUENCY)
    bench.figure("sndr_db", measure.sndr_db(instants[1:], values, FREQUENCY))
    bench.figure("amplitude_lsb", amplitude)
    return 0


if __name__ == "__main__":
    bench.run(main, "sine")

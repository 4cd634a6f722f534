import numpy as np
import pytest

from anidi import codes, measure, model


def ideal_top_weights(parasitic=67.0):
    weights, _ = codes.ideal_weights()
    return weights / (weights.sum() + parasitic)


def convert_codes(fraction, weights_p, weights_n, **options):
    dither = model.dither_bits(model.lfsr_states(np.size(fraction)))
    raw = model.convert(fraction, dither, weights_p, weights_n, **options)
    return codes.reconstruct(raw, dither, *codes.differential_weights(weights_p, weights_n)), dither


def test_lfsr_gives_the_dithers_of_the_transistor_benches():
    # the dc and wakeup runs of the converter read dithers 7, 0 and 4 in their first three frames
    words = model.dither_bits(model.lfsr_states(3)) @ [1, 2, 4]
    assert list(words) == [7, 0, 4]


def test_lfsr_has_the_full_period():
    states = model.lfsr_states(65536)
    assert states[65535] == states[0]
    assert np.unique(states[:65535]).size == 65535


def test_ideal_array_converts_within_half_a_step():
    weights = ideal_top_weights()
    fraction = np.linspace(-1, 1, 4001)
    values, _ = convert_codes(fraction, weights, weights)
    slope, offset = np.polyfit(fraction, values, 1)
    assert slope == pytest.approx(496, abs=0.1)
    assert offset == pytest.approx(507.5, abs=0.1)
    assert np.max(np.abs(values - (slope * fraction + offset))) < 0.55


def test_dither_moves_the_raw_code_and_not_the_code():
    weights = ideal_top_weights()
    fraction = np.full(64, 0.1234)
    dither = model.dither_bits(model.lfsr_states(64))
    raw = model.convert(fraction, dither, weights, weights)
    ideal, _ = codes.ideal_weights()
    shift = raw @ ideal - dither @ [1, 2, 4] / 2
    assert np.ptp(raw @ ideal) >= 3
    assert np.ptp(shift) <= 1


@pytest.mark.parametrize("error_lsb", [12, -12])
def test_a_wrong_d9_decision_is_recovered(error_lsb):
    weights = ideal_top_weights()
    fraction = np.linspace(-0.9, 0.9, 997)
    clean, _ = convert_codes(fraction, weights, weights)
    # one LSB of code moves both top plates, so the difference by twice a unit step of b0
    step = 2 * weights[0]
    wrong, _ = convert_codes(fraction, weights, weights, wrong={9: error_lsb * step})
    assert np.max(np.abs(wrong - clean)) <= 1


def test_a_wrong_decision_beyond_the_redundancy_shows():
    weights = ideal_top_weights()
    fraction = np.linspace(-0.9, 0.9, 997)
    clean, _ = convert_codes(fraction, weights, weights)
    wrong, _ = convert_codes(fraction, weights, weights, wrong={9: 2 * 30 * weights[0]})
    # 30 LSB against 16 recovered
    assert np.max(np.abs(wrong - clean)) >= 13


def test_residue_of_the_lowest_code():
    # full dither: every P plate falls to VSS from the midpoint or VREF, every N plate ends at VREF
    weights = ideal_top_weights()
    bits = np.zeros(11, int)
    assert model.residue(0.0, np.ones(3, int), bits, weights, weights) == pytest.approx(-weights.sum())


def test_residue_lies_within_the_last_step_and_leaves_the_input():
    weights = ideal_top_weights()
    fraction = np.linspace(-0.95, 0.95, 3001)
    dither = model.dither_bits(model.lfsr_states(fraction.size))
    raw = model.convert(fraction, dither, weights, weights)
    residue = model.residue(fraction, dither, raw, weights, weights)
    assert np.all(residue < 0)
    assert np.all(residue >= -2 * weights[0])

    # the code less the residue is the input, unquantised
    differential, dither_weights = codes.differential_weights(weights, weights)
    unquantised = codes.reconstruct(raw, dither, differential, dither_weights) - residue * 1023 / (2 * weights).sum()
    slope, offset = np.polyfit(fraction, unquantised, 1)
    assert np.max(np.abs(unquantised - (slope * fraction + offset))) < 1e-9


def test_sampled_inputs_recover_a_known_gain_and_offset():
    weights = ideal_top_weights()
    inputs = np.linspace(-1.1, 1.1, 9)
    dither = model.dither_bits(model.lfsr_states(inputs.size))
    gain, offset, scale, vref = 0.998, 0.0004, 0.967, 1.2
    sampled = gain * inputs / vref + offset
    bits = model.convert(sampled, dither, weights, weights)
    balanced = model.residue(sampled, dither, bits, weights, weights) * scale * vref
    found = model.sampled_inputs(inputs, dither, bits, balanced, scale, weights, weights, vref)
    assert found == pytest.approx(sampled, abs=1e-12)
    _, fitted_gain, fitted_offset = model.front_end_transfer(inputs / vref, inputs / vref, found)
    assert (fitted_gain, fitted_offset) == pytest.approx((gain, offset), abs=1e-9)


def test_front_end_transfer_passes_through_its_points():
    points = np.array([-0.9, -0.3, 0.3, 0.9])
    sampled = 0.99 * points + 0.001 + np.array([0.0002, -0.0003, 0.0001, 0.0])
    found, _, _ = model.front_end_transfer(points, points, sampled)
    assert found == pytest.approx(sampled, abs=1e-12)
    # between two points the departure from the line is interpolated
    middle, gain, offset = model.front_end_transfer(np.array([0.0]), points, sampled)
    line = gain * points + offset
    assert middle[0] == pytest.approx(offset + ((sampled - line)[1] + (sampled - line)[2]) / 2, abs=1e-12)


def test_a_trip_that_follows_the_previous_decision():
    weights = ideal_top_weights()
    fraction = np.array([0.5])
    dither = np.zeros((1, 3), int)

    # far trips: a cleared decision is followed by a kept one and a kept one by a cleared one
    raw = model.convert(fraction, dither, weights, weights, offset_after=(10.0, -10.0))
    assert list(raw[0][::-1]) == [1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]

    # equal trips after either decision are one fixed trip
    fraction = np.linspace(-0.9, 0.9, 997)
    dither = model.dither_bits(model.lfsr_states(fraction.size))
    trip = 0.3 * weights[0]
    fixed = model.convert(fraction, dither, weights, weights, offset=trip)
    following = model.convert(fraction, dither, weights, weights, offset=trip, offset_after=(trip, trip))
    assert np.array_equal(fixed, following)


def test_unit_mismatch_follows_the_kit():
    rng = np.random.default_rng(3)
    errors = model.unit_errors(rng, 400, "tt")
    assert np.all(errors[:, :, 0, 1:] == 0)
    assert np.all(errors[:, :, 10, 15:] == 0)
    assert np.std(errors[:, :, 10, :15]) == pytest.approx(4.7e-3 / 2.15, rel=0.05)
    # the kit's width offset is 0.245 um at cap high
    cold = model.unit_errors(np.random.default_rng(3), 400, "ss_cold")
    assert np.std(cold[:, :, 10, :15]) == pytest.approx(4.7e-3 / 2.245, rel=0.05)
    weights = ideal_top_weights()
    scaled = model.mismatched_weights(weights, errors[:, 0])
    relative = scaled[:, 10] / weights[10] - 1
    assert np.std(relative) == pytest.approx(4.7e-3 / 2.15 / np.sqrt(15), rel=0.15)


def test_ktc_of_a_known_capacitor():
    # 2 kT / C at 300 K on 1 pF is 8.28e-9 V^2
    assert model.ktc_sigma(1e-12, 300 - 273.15) == pytest.approx(np.sqrt(8.28e-9), rel=1e-3)
    assert model.ktc_sigma(0.5e-12, 27) == pytest.approx(np.sqrt(2) * model.ktc_sigma(1e-12, 27))


def test_comparator_noise_lowers_the_sndr():
    # half a LSB rms, which adds three times the quantization noise
    weights = ideal_top_weights()
    size, cycles = 4096, 1021
    times = np.arange(size) * 1e-6
    fraction = 0.9 * np.sin(2 * np.pi * cycles / size * np.arange(size))
    quiet, _ = convert_codes(fraction, weights, weights)
    noisy, _ = convert_codes(fraction, weights, weights, noise=weights[0], rng=np.random.default_rng(1))
    frequency = cycles / size * 1e6
    assert measure.sndr_db(times, quiet, frequency) > measure.sndr_db(times, noisy, frequency) + 3


def test_sfdr_of_a_sine_with_one_spur():
    size, cycles = 4096, 1021
    index = np.arange(size)
    carrier = 454 * np.sin(2 * np.pi * cycles * index / size)
    spur = 0.454 * np.sin(2 * np.pi * 3 * cycles * index / size)
    assert measure.sfdr_db(512 + carrier + spur, cycles) == pytest.approx(60.0, abs=0.01)
    assert measure.sfdr_db(512 + carrier + 2 * spur, cycles) == pytest.approx(60.0 - 6.02, abs=0.01)
    # a spur one bin away from the carrier still counts
    near = 0.0454 * np.sin(2 * np.pi * (cycles + 1) * index / size)
    assert measure.sfdr_db(512 + carrier + near, cycles) == pytest.approx(80.0, abs=0.01)


def test_sfdr_reads_the_named_bin():
    size, cycles = 4096, 1021
    index = np.arange(size)
    codes_ = 454 * np.sin(2 * np.pi * cycles * index / size) + 4.54 * np.sin(2 * np.pi * 1019 * index / size)
    assert measure.sfdr_db(codes_, cycles) == pytest.approx(40.0, abs=0.01)
    assert measure.sfdr_db(codes_, 1019) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("values, cycles", [
    (np.ones(4096), 1021),
    (np.sin(np.arange(4096)), 0),
    (np.sin(np.arange(4096)), 2048),
    (np.sin(np.arange(4096)), 1024),
    (np.sin(np.arange(4096)), 1021.0),
    (np.array([1.0, np.nan] * 2048), 1021),
    (np.sin(np.arange(8)), 1),
])
def test_sfdr_refuses_bad_input(values, cycles):
    with pytest.raises(ValueError):
        measure.sfdr_db(values, cycles)


def sine_codes(levels, size=2 ** 16, cycles=4099, amplitude=0.97, count=1024):
    """Integer codes of a sine through a quantizer with the given transition levels (in LSB)."""
    index = np.arange(size)
    signal = count / 2 + amplitude * count / 2 * np.sin(2 * np.pi * cycles * index / size + 0.2)
    return np.searchsorted(levels, signal, side="right")


def test_inl_of_an_ideal_quantizer_is_small():
    levels = np.arange(1, 1024, dtype=float)
    inl = measure.transition_inl(sine_codes(levels, size=2 ** 18), 1024)
    assert np.nanmax(np.abs(inl)) < 0.2


@pytest.mark.parametrize("shift", [0.5, -0.5, 1.0])
def test_inl_finds_a_moved_transition_at_its_code(shift):
    levels = np.arange(1, 1024, dtype=float)
    levels[511] += shift
    inl = measure.transition_inl(sine_codes(levels, size=2 ** 18), 1024)
    # transition 512 sits between codes 511 and 512
    assert inl[511] == pytest.approx(shift, abs=0.12)
    assert abs(inl[510]) < 0.15 and abs(inl[512]) < 0.15


def test_inl_ignores_gain_and_offset():
    levels = 3.0 + 1.02 * np.arange(1, 1024, dtype=float)
    inl = measure.transition_inl(sine_codes(levels, size=2 ** 18), 1024)
    assert np.nanmax(np.abs(inl)) < 0.2


@pytest.mark.parametrize("values, count", [
    (np.arange(100), 1024),
    (np.linspace(0, 1000, 8192), 1024),
    (np.full(8192, 5), 1024),
    (np.concatenate([np.arange(1024), [1024]] * 8), 1024),
    (np.concatenate([np.arange(1024), [-1]] * 8), 1024),
])
def test_inl_refuses_bad_input(values, count):
    with pytest.raises(ValueError):
        measure.transition_inl(values, count)


def sine_decisions(weights_p, weights_n, size, cycles, phase=0.0):
    """Times, frequency, dither and raw decisions of a 0.9 full-scale sine at 1 MS/s."""
    times = np.arange(size) * 1e-6
    frequency = cycles / size * 1e6
    fraction = 0.9 * np.sin(2 * np.pi * frequency * times + phase)
    dither = model.dither_bits(model.lfsr_states(size))
    return times, frequency, dither, model.convert(fraction, dither, weights_p, weights_n)


def mismatched_pair(seed, scale):
    errors = model.unit_errors(np.random.default_rng(seed), 1, "tt")
    weights = ideal_top_weights()
    return (model.mismatched_weights(weights, scale * errors[:, 0])[0],
            model.mismatched_weights(weights, scale * errors[:, 1])[0])


def test_weight_fit_recovers_the_weights_of_a_mismatched_array():
    # ten times the kit's mismatch, so the fit has errors worth finding
    weights_p, weights_n = mismatched_pair(5, 10)
    times, frequency, dither, raw = sine_decisions(weights_p, weights_n, 2 ** 14, 4099, phase=1.1)
    expected, expected_dither = codes.differential_weights(weights_p, weights_n)
    fitted, fitted_dither = measure.fit_weights(raw, times, frequency, extra=dither)
    # d4 and d5 are nearly complementary in the decisions, so their split is the least certain
    assert np.max(np.abs(fitted - expected)) < 0.2
    # the dither is subtracted, so its fitted weights come out negative
    assert np.max(np.abs(fitted_dither + expected_dither)) < 0.1
    # the ideal weights miss by what the mismatch moved
    ideal, _ = codes.ideal_weights()
    assert np.max(np.abs(fitted - ideal * expected.sum() / ideal.sum())) > 0.5


def test_weight_fit_gives_the_sndr_of_the_converter():
    weights_p, weights_n = mismatched_pair(9, 1)
    times, frequency, dither, raw = sine_decisions(weights_p, weights_n, 2 ** 13, 2053)
    fitted, fitted_dither = measure.fit_weights(raw, times, frequency, extra=dither)
    true_weights, true_dither = codes.differential_weights(weights_p, weights_n)
    ideal, ideal_dither = codes.ideal_weights()

    def sndr(bit_weights, dither_weights):
        return measure.sndr_db(times, raw @ bit_weights - dither @ dither_weights, frequency)

    # 0.9 of the 496 LSB that the input reaches, against the noise of a 1 LSB step
    known = 10 * np.log10((0.9 * 496) ** 2 / 2 * 12)
    assert sndr(true_weights, true_dither) == pytest.approx(known, abs=0.3)
    assert sndr(fitted, -fitted_dither) >= sndr(true_weights, true_dither) - 0.05
    assert sndr(ideal, ideal_dither) < sndr(true_weights, true_dither) - 0.5


def test_weight_fit_refuses_the_ideal_array():
    # with ideal weights and no noise d4 is exactly the complement of d5
    weights = ideal_top_weights()
    times, frequency, dither, raw = sine_decisions(weights, weights, 2 ** 12, 1021)
    assert np.all(raw[:, 4] + raw[:, 5] == 1)
    with pytest.raises(ValueError):
        measure.fit_weights(raw, times, frequency, extra=dither)


@pytest.mark.parametrize("case", ["constant bit", "copied bit", "not bits", "short"])
def test_weight_fit_refuses_bad_input(case):
    size = 512
    times = np.arange(size) * 1e-6
    rng = np.random.default_rng(2)
    raw = rng.integers(0, 2, size=(size, 4))
    if case == "constant bit":
        raw[:, 2] = 1
    if case == "copied bit":
        raw[:, 3] = raw[:, 1]
    if case == "not bits":
        raw = raw * 2
    if case == "short":
        raw = raw[:100]
    with pytest.raises(ValueError):
        measure.fit_weights(raw, times, 1e3)

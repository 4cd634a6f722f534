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


def test_unit_mismatch_follows_the_kit():
    rng = np.random.default_rng(3)
    errors = model.unit_errors(rng, 400)
    assert np.all(errors[:, :, 0, 1:] == 0)
    assert np.all(errors[:, :, 10, 15:] == 0)
    assert np.std(errors[:, :, 10, :15]) == pytest.approx(4.7e-3 / 2.15, rel=0.05)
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

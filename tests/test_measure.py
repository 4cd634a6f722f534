import numpy as np
import pytest

from anidi import measure


def test_endpoint_fit_finds_the_worst_point_in_either_order():
    inputs = np.linspace(-1.08, 1.08, 8)
    line = 426.7 * 1.04 * inputs + 511.5
    bumped = line.copy()
    bumped[2] += 0.7
    bumped[5] -= 1.2
    for order in (np.arange(8), np.arange(8)[::-1], np.array([3, 7, 0, 5, 1, 6, 2, 4])):
        error, slope, offset, _ = measure.endpoint_fit(inputs[order], bumped[order])
        assert error == pytest.approx(-1.2)
        assert slope == pytest.approx(426.7 * 1.04)
    bumped = line.copy()
    bumped[2] -= 0.7
    bumped[5] += 1.2
    error, *_ = measure.endpoint_fit(inputs[::-1], bumped[::-1])
    assert error == pytest.approx(1.2)


def test_endpoint_fit_ignores_gain_and_offset():
    inputs = np.linspace(-1, 1, 8)
    error, slope, offset, _ = measure.endpoint_fit(inputs, 500 * inputs + 37)
    assert abs(error) < 1e-9
    assert slope == pytest.approx(500)
    assert offset == pytest.approx(37)


@pytest.mark.parametrize("inputs, codes", [
    ([0.1, 0.2], [1, 2]),
    ([0.1, np.nan, 0.3], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.2, 0.2, 0.2], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [3, 2, 1]),
    (["a", 0.2, 0.3], [1, 2, 3]),
])
def test_endpoint_fit_refuses_bad_input(inputs, codes):
    with pytest.raises(ValueError):
        measure.endpoint_fit(inputs, codes)


def test_sndr_of_a_sine_with_known_noise():
    rng = np.random.default_rng(7)
    size, cycles, rate = 4096, 1021, 1e6
    times = np.arange(size) / rate
    frequency = cycles * rate / size
    amplitude, sigma = 454.0, 0.39
    codes = 512 + amplitude * np.sin(2 * np.pi * frequency * times + 0.3) + rng.normal(0, sigma, size)
    expected = 10 * np.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert measure.sndr_db(times, codes, frequency) == pytest.approx(expected, abs=0.15)
    doubled = 512 + amplitude * np.sin(2 * np.pi * frequency * times) + rng.normal(0, sigma * np.sqrt(2), size)
    assert measure.sndr_db(times, doubled, frequency) == pytest.approx(expected - 3.01, abs=0.15)


def test_sndr_of_an_ideal_ten_bit_quantizer():
    size, cycles = 4096, 1021
    times = np.arange(size) * 1e-6
    frequency = cycles / size * 1e6
    amplitude = 511.5 * 10 ** (-1 / 20)
    codes = np.floor(511.5 + amplitude * np.sin(2 * np.pi * frequency * times)) + 0.5
    assert measure.sndr_db(times, codes, frequency) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_sndr_with_the_wrong_frequency_collapses():
    size, cycles = 32, 13
    times = np.arange(size) * 1e-6
    frequency = cycles / size * 1e6
    codes = np.round(512 + 454 * np.sin(2 * np.pi * frequency * times))
    assert measure.sndr_db(times, codes, frequency) > 50
    assert measure.sndr_db(times, codes, 1.1 * frequency) < 20
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(times, codes, 2 * frequency)


@pytest.mark.parametrize("times, codes, frequency", [
    (np.arange(5), np.arange(5), 1.0),
    (np.arange(32), np.full(32, np.nan), 1.0),
    (np.arange(32), np.arange(31), 1.0),
    (np.arange(32), np.arange(32), 0.0),
    (np.arange(32) * 1e-6, np.full(32, 512.0), 13 / 32 * 1e6),
])
def test_sndr_refuses_bad_input(times, codes, frequency):
    with pytest.raises(ValueError):
        measure.sndr_db(times, codes, frequency)


def test_reached_by_reads_the_low_tail():
    # 94 seeds at 54 dB and 6 at 57 dB: only 6 reach 57, so 95 of 100 reach 54
    values = [54.0] * 94 + [57.0] * 6
    assert measure.reached_by(values, 95) == 54.0
    assert measure.reached_by(values[::-1], 95) == 54.0
    values = [57.0] * 95 + [54.0] * 5
    assert measure.reached_by(values, 95) == 57.0
    assert measure.reached_by(values[::-1], 95) == 57.0
    assert measure.reached_by(np.arange(100.0), 95) == 5.0


@pytest.mark.parametrize("values, count", [([], 1), ([1.0, np.nan], 1), ([1.0, 2.0], 3), ([1.0, 2.0], 0)])
def test_reached_by_refuses_bad_input(values, count):
    with pytest.raises(ValueError):
        measure.reached_by(values, count)

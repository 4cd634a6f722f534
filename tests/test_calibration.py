import numpy as np
import pytest

from anidi import estimator, measure, model, model_bench

IDEAL = np.array(estimator.NOMINAL, float)
SIDE = IDEAL / IDEAL.sum()


def uniform_record(count, low, high, seed):
    rng = np.random.default_rng(seed)
    codes_wanted = rng.uniform(low, high, count)
    fraction = (codes_wanted - model.ZERO_CODE) / model.SPAN_CODE
    return fraction, model.dither_bits(model.lfsr_states(count))


def test_nominal_weights_have_no_jump():
    fixed = estimator.fixed(IDEAL)
    assert estimator.jumps(fixed) == {7: 0, 8: 0, 9: 0, 10: 0}


def test_weights_rebuilt_from_their_own_jumps():
    rng = np.random.default_rng(5)
    fixed = estimator.fixed(IDEAL * (1 + rng.normal(0, 0.003, 11)))
    rebuilt = estimator.weights_from_jumps(fixed, estimator.jumps(fixed))
    assert np.array_equal(rebuilt, fixed)


@pytest.mark.parametrize("bit", estimator.CALIBRATED)
def test_transition_patterns_match_the_search(bit):
    # codes half an LSB either side of the transition, with d10 set above d9 to d7
    higher = 480 if bit < 10 else 0
    threshold = higher + estimator.NOMINAL[bit] + estimator.NOMINAL[estimator.OFFSET_BIT[bit]]
    fraction = (np.array([threshold - 0.5, threshold + 0.5]) - model.ZERO_CODE) / model.SPAN_CODE
    raw = model.convert(fraction, np.zeros((2, 3), int), SIDE / 2, SIDE / 2)
    below, above = (set(np.flatnonzero(row)) - ({10} if bit < 10 else set()) for row in raw)
    assert below == set(estimator.BELOW[bit])
    assert above == set(estimator.ABOVE[bit])


def test_logic_order_and_record_order_agree():
    fraction, dither = uniform_record(120_000, 40, 990, 11)
    side_p = SIDE * (1 + np.array([0, 0, 0, 0, 0, 0, 0, 0.004, -0.003, 0.002, 0.0015]))
    raw = model.convert(fraction, dither, side_p / 2, SIDE / 2)
    fixed, fixed_dither = model.fixed_weights(SIDE)
    _, history = estimator.run(raw, dither, fixed, fixed_dither)
    _, final = estimator.calibrate(raw, dither, fixed)
    assert np.array_equal(history[-1], final)
    assert not np.array_equal(final, fixed)


def test_planted_d10_error_is_recovered():
    # inputs spread over the d10 transition so that its windows fill
    fraction, dither = uniform_record(1 << 20, 490, 535, 3)
    side = SIDE.copy()
    side[10] += 0.6 / 1023
    raw = model.convert(fraction, dither, side / 2, side / 2)
    fixed, _ = model.fixed_weights(SIDE)
    trace, final = estimator.calibrate(raw, dither, fixed)
    truth = model.true_jumps(side / 2, side / 2)[10]
    assert truth == pytest.approx(0.6, abs=0.05)
    assert len(trace[10][1]) >= 20
    assert trace[10][1][-1] / estimator.ONE == pytest.approx(truth, abs=0.15)


@pytest.mark.parametrize("offset", [-1.2, -0.3, 0.0, 0.4, 1.1])
@pytest.mark.parametrize("bit", estimator.CALIBRATED)
def test_dc_input_near_a_transition_leaves_weights(bit, offset):
    higher = 480 if bit < 10 else 0
    threshold = higher + estimator.NOMINAL[bit] + estimator.NOMINAL[estimator.OFFSET_BIT[bit]]
    count = 200_000
    rng = np.random.default_rng(bit)
    fraction = np.full(count, (threshold + offset - model.ZERO_CODE) / model.SPAN_CODE)
    fraction += rng.normal(0, 0.3 / model.SPAN_CODE, count)
    dither = model.dither_bits(model.lfsr_states(count))
    side = SIDE * (1 + np.array([0, 0, 0, 0, 0, 0, 0, 0.003, -0.002, 0.001, 0.001]))
    raw = model.convert(fraction, dither, side / 2, side / 2)
    fixed, _ = model.fixed_weights(side)
    _, final = estimator.calibrate(raw, dither, fixed)
    assert np.max(np.abs(final - fixed)) < 0.25 * estimator.ONE


def test_multiplexed_dc_inputs_leave_weights():
    levels = [505, 509.5, 512.2, 514, 270, 273.4]
    count = 240_000
    rng = np.random.default_rng(8)
    codes_wanted = np.array(levels)[np.arange(count) % len(levels)] + rng.normal(0, 0.3, count)
    fraction = (codes_wanted - model.ZERO_CODE) / model.SPAN_CODE
    dither = model.dither_bits(model.lfsr_states(count))
    raw = model.convert(fraction, dither, SIDE / 2, SIDE / 2)
    fixed, _ = model.fixed_weights(SIDE)
    _, final = estimator.calibrate(raw, dither, fixed)
    assert np.max(np.abs(final - fixed)) < 0.25 * estimator.ONE


def test_output_scale_and_saturation():
    fixed, fixed_dither = model.fixed_weights(SIDE)

    def dout(code, dither=0):
        bits = (dither >> np.arange(3)) & 1
        fraction = (code + 0.25 - model.ZERO_CODE) / model.SPAN_CODE
        raw = model.convert(np.array([fraction]), bits[None, :], SIDE / 2, SIDE / 2)[0]
        assert raw @ estimator.NOMINAL == min(max(code + dither // 2, 0), 1023)
        return int(estimator.output(raw, bits, fixed, fixed_dither))

    assert dout(12) == 0
    assert dout(508) == round((508 - 12) * 33 / 32 * 4)
    assert dout(1004) == 4092
    assert dout(1023) == 4092
    assert dout(0) == 0
    assert dout(11) == 0
    assert dout(13) == 4
    # one input at dither 0 and dither 4: the raw code moves by 2 and DOUT stays
    assert dout(508, 4) == dout(508)


def test_garbled_streams_fail():
    fixed, fixed_dither = model.fixed_weights(SIDE)
    with pytest.raises(estimator.EstimatorError):
        estimator.calibrate(np.zeros((10, 10), int), np.zeros((10, 3), int), fixed)
    with pytest.raises(estimator.EstimatorError):
        estimator.calibrate(np.full((10, 11), 2), np.zeros((10, 3), int), fixed)
    with pytest.raises(estimator.EstimatorError):
        estimator.run(np.zeros((10, 11), int), np.zeros((9, 3), int), fixed, fixed_dither)


def test_model_sine_is_coherent_and_leaves_dither_room():
    fraction = model.sine_fraction()
    codes_wanted = model.ZERO_CODE + model.SPAN_CODE * fraction
    assert np.gcd(model.CYCLES, model.RECORD) == 1
    assert codes_wanted.min() > 0
    assert codes_wanted.max() + 3.5 < 1023
    assert (codes_wanted.max() - codes_wanted.min()) / 2 == pytest.approx(454.4, abs=0.2)


def test_long_record_learns_the_true_steps():
    # one record ends each learned step within about 0.05 LSB rms of its truth, so the record runs
    # at eight alignments of the dither against the sine (the first is the bench's own) and the
    # tighter bound applies to their mean
    count, cycles = model_bench.LONG_RECORD, model_bench.LONG_CYCLES
    assert np.gcd(cycles, count) == 1
    fraction = model.sine_fraction(count, cycles)
    states = model.lfsr_states(count + (1 << 16))
    fixed, _ = model.fixed_weights(SIDE)
    truth = model.true_jumps(SIDE / 2, SIDE / 2)
    errors = []
    for start in range(0, 1 << 16, 1 << 13):
        dither = model.dither_bits(states[start:start + count])
        raw = model.convert(fraction, dither, SIDE / 2, SIDE / 2)
        trace, _ = estimator.calibrate(raw, dither, fixed)
        assert all(len(trace[bit][1]) >= 8 for bit in estimator.CALIBRATED)
        errors.append([trace[bit][1][-1] / estimator.ONE - truth[bit] for bit in estimator.CALIBRATED])
    errors = np.array(errors)
    assert np.max(np.abs(errors.mean(axis=0))) < 0.05
    assert np.max(np.abs(errors)) < 0.15


# the array's own starting jumps are all zero, so every bit starts within 0.25 LSB of these
TRUTH = {7: 0.1, 8: -0.1, 9: 0.05, 10: 0.2}


def hand_trace(windows):
    """Trace of accepted windows given as {bit: [(closing conversion, learned jump in LSB)]}."""
    fixed, _ = model.fixed_weights(SIDE)
    trace = {"initial": fixed}
    for bit in estimator.CALIBRATED:
        rows = windows.get(bit, [])
        trace[bit] = (np.array([end for end, _ in rows], np.int64), estimator.fixed([value for _, value in rows]))
    return trace


def test_a_bit_without_an_accepted_window_has_not_settled():
    windows = {7: [(1000, 0.12)], 8: [(5000, -0.1)], 9: [(20000, 0.0)]}
    assert model.settled_at(hand_trace(windows), TRUTH) is None


def test_a_bit_settles_at_its_own_accepted_window():
    windows = {7: [(1000, 0.12)], 8: [(5000, -0.1)], 9: [(20000, 0.4), (40000, 0.1)], 10: [(300000, 0.15)]}
    assert model.settled_at(hand_trace(windows), TRUTH) == 300001
    windows[10] = [(100, 0.15)]
    assert model.settled_at(hand_trace(windows), TRUTH) == 40001
    windows[10].append((200, 0.5))
    assert model.settled_at(hand_trace(windows), TRUTH) is None


def test_run_seeds_hands_back_the_truth_of_each_seed():
    parameters = model.Parameters(corner="tt", side_weights=SIDE / 2, sampled_farad=2e-12, temperature_c=27,
                                  noise_v=0.2e-3, offset_v=0.0)
    count, cycles = 1 << 14, 4099
    results = model.run_seeds(parameters, seeds=2, count=count, cycles=cycles)
    fraction = model.sine_fraction(count, cycles)
    dither = model.dither_bits(model.lfsr_states(count))
    for seed, result in enumerate(results):
        _, after, _, truth = model.run_seed(parameters, seed, fraction, dither)
        assert result[4] == truth
        assert result[2] == measure.sfdr_db(after, cycles)
        assert truth != model.true_jumps(SIDE / 2, SIDE / 2)

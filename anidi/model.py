"""Behavioural model of the converter as built: array, front end, set-and-test search and dither.

Voltages at the top plates are in units of VREF, so a bottom plate that moves from VSS to VREF
moves its side's top plate by its weight. Every array below is vectorised over conversions.
"""
from dataclasses import dataclass

import numpy as np

from anidi import codes, estimator, measure

BOLTZMANN = 1.380649e-23

# units of each bit a side, b0 to b10: the LSB sub-array behind the bridge, then the MSB sub-array
UNITS = np.array([1, 2, 4, 8, 16, 1, 1, 2, 4, 8, 15])
MSB = np.arange(5, 11)
LSB = np.arange(0, 5)

# drawn side of a unit, before the kit's width offset
UNIT_SIDE_UM = 2.0

SEED = 0xACE1
START_MSB = (1 << 10) | (1 << 5)


def lfsr_states(count, seed=SEED):
    """State of lfsr16 before each conversion: x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form."""
    states = np.empty(count, dtype=np.int64)
    state = seed
    for index in range(count):
        states[index] = state
        feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) | feedback) & 0xFFFF
    return states


def dither_bits(states):
    """Dither bits d0, d1, d2 of each conversion: LFSR bits 5, 10 and 15."""
    states = np.asarray(states, dtype=np.int64)
    return np.stack([(states >> 5) & 1, (states >> 10) & 1, (states >> 15) & 1], axis=-1)


def unit_errors(rng, seeds, corner):
    """Relative error of every unit of both sides: (seeds, side, bit, unit), zero-padded to 16 units.

    sigma(dC/C) is the kit's coefficient over the square root of the unit's area at the corner.
    """
    _, offset = codes.mim_parameters(corner)
    side = UNIT_SIDE_UM + offset
    sigma = codes.mim_mismatch() / side
    errors = rng.normal(0.0, sigma, size=(seeds, 2, 11, 16))
    mask = np.arange(16)[None, :] < UNITS[:, None]
    return errors * mask


def mismatched_weights(weights, errors):
    """Bit weights of one side with each bit scaled by the mean error of its units."""
    mean_error = errors.sum(axis=-1) / UNITS
    return np.asarray(weights)[None, :] * (1 + mean_error)


def ktc_sigma(sampled_farad, temperature_c):
    """Differential kT/C noise of the sampled array, in volts."""
    kelvin = temperature_c + 273.15
    return np.sqrt(2 * BOLTZMANN * kelvin / sampled_farad)


def top_difference(bits_p, weights_p, weights_n, input_fraction, tracking_lsb_p):
    """Top-plate difference P less N after sampling, for the P-side trial bits.

    While tracking, the MSB plates follow the input (input_fraction is the differential input
    over VREF) and the LSB plates stand at VREF, except the dithered P-side d2 to d0. The N array
    is the complement of the P array.
    """
    bits_n = 1 - bits_p
    msb_p = ((bits_p[..., MSB] - (1 + input_fraction[..., None]) / 2) * weights_p[..., MSB]).sum(-1)
    msb_n = ((bits_n[..., MSB] - (1 - input_fraction[..., None]) / 2) * weights_n[..., MSB]).sum(-1)
    lsb_p = ((bits_p[..., LSB] - tracking_lsb_p) * weights_p[..., LSB]).sum(-1)
    lsb_n = ((bits_n[..., LSB] - 1) * weights_n[..., LSB]).sum(-1)
    return msb_p - msb_n + lsb_p - lsb_n


def start_bits(shape):
    bits = np.zeros(tuple(shape) + (11,), int)
    bits[..., 10] = 1
    bits[..., 5] = 1
    return bits


def start_difference(input_fraction, dither, weights_p, weights_n):
    """Top-plate difference at the start code, before the first decision."""
    input_fraction = np.asarray(input_fraction, float)
    tracking = np.concatenate([np.asarray(dither), np.ones(input_fraction.shape + (2,), int)], axis=-1)
    return top_difference(start_bits(input_fraction.shape), weights_p, weights_n, input_fraction, tracking)


def first_step(first_decision, weights_p, weights_n):
    """Change of the top-plate difference from the first comparison to the second: d10 kept or
    cleared, d5 cleared, d4 set and d9 set."""
    step = np.asarray(weights_p, float) + np.asarray(weights_n, float)
    return (np.asarray(first_decision) - 1) * step[10] - step[5] + step[4] + step[9]


def front_end(inputs, dither, d10, first, second, weights_p, weights_n, vref):
    """Gain and offset of the sampled input, and the scale of the top-plate steps, from the top-plate
    difference before the first and second comparisons of frames with the converter's timing.

    Returns (gain, offset, scale): the model samples gain * x + offset for an input fraction x, and
    the top plates move by scale times the array's own steps, because the comparator and the top
    switches load them beyond the array's netlist.
    """
    inputs, first, second = (np.asarray(values, float) for values in (inputs, first, second))
    fraction = inputs / vref
    scale = float(np.median((second - first) / (first_step(d10, weights_p, weights_n) * vref)))
    centre = start_difference(np.zeros_like(fraction), dither, weights_p, weights_n)
    zero_dither = np.zeros((2, 3), int)
    ends = start_difference(np.array([0.0, 1.0]), zero_dither, weights_p, weights_n)
    measured = first / (scale * vref) - centre
    fitted_slope, intercept = np.polyfit(fraction, measured, 1)
    slope = ends[1] - ends[0]
    return float(fitted_slope / slope), float(intercept / slope), scale


def sampled_inputs(inputs, dither, bits, balanced, scale, weights_p, weights_n, vref):
    """Sampled input fraction of each frame from the top-plate difference with the array at a code
    near balance (bits), where both top plates stand near VCM as at the last decisions.

    The difference far from balance, as at the first comparison, also carries the voltage dependence
    of the parasitics on the top plates, which the model does not hold.
    """
    fraction = np.asarray(inputs, float) / vref
    zero = residue(np.zeros_like(fraction), dither, bits, weights_p, weights_n)
    full = residue(np.ones_like(fraction), dither, bits, weights_p, weights_n)
    return (np.asarray(balanced, float) / (scale * vref) - zero) / (full - zero)


def front_end_transfer(fraction, points, sampled):
    """Sampled fraction at each input fraction: the straight line fitted to the measured points, with
    their departures from it interpolated in between and held beyond the ends.

    Returns the sampled fractions, and the gain and offset of the line.
    """
    points, sampled = np.asarray(points, float), np.asarray(sampled, float)
    gain, offset = np.polyfit(points, sampled, 1)
    order = np.argsort(points)
    departure = np.interp(fraction, points[order], (sampled - gain * points - offset)[order])
    return gain * np.asarray(fraction, float) + offset + departure, float(gain), float(offset)


def convert(input_fraction, dither, weights_p, weights_n, noise=0.0, offset=0.0, rng=None, wrong=None,
            offset_after=None):
    """Raw decisions (..., 11) of the set-and-test search as the sequencer runs it.

    input_fraction: differential input over VREF at the sampling instant, kT/C included.
    dither: (..., 3) bits d0 to d2. weights_p, weights_n: top-plate steps of b0 to b10 a side,
    broadcast against the conversions. noise: comparator, in units of VREF at the top plates. offset:
    the top-plate difference at which the comparator trips, in the same units.
    offset_after: (trip after a cleared decision, trip after a kept decision) in the same units, for a
    comparator that remembers its last decision. The first decision of a conversion still uses offset.
    wrong: {bit: top-plate error} added to the comparison of that bit alone, to plant a decision error.
    A decision keeps its bit when the N top plate stands above the P top plate.
    """
    wrong = wrong or {}
    input_fraction = np.asarray(input_fraction, float)
    dither = np.asarray(dither)
    shape = input_fraction.shape
    weights_p = np.asarray(weights_p, float)
    weights_n = np.asarray(weights_n, float)
    tracking_lsb_p = np.concatenate([dither, np.ones(shape + (2,), int)], axis=-1)

    # top_difference is linear in the P trial bits, so each trial moves it by one step
    step = weights_p + weights_n
    bits = np.zeros(shape + (11,), np.int8)
    bits[..., 10] = 1
    bits[..., 5] = 1
    difference = top_difference(bits, weights_p, weights_n, input_fraction, tracking_lsb_p)

    previous = None

    def decide(bit):
        nonlocal previous
        trip = offset
        if offset_after is not None and previous is not None:
            trip = np.where(previous, offset_after[1], offset_after[0])
        compared = difference + (wrong.get(bit, 0.0) - trip)
        if noise > 0:
            compared = compared + noise * rng.standard_normal(size=shape)
        previous = compared < 0
        return previous

    def change(bit, value):
        nonlocal difference
        moved = np.asarray(value, np.int8) - bits[..., bit]
        difference = difference + moved * step[..., bit]
        bits[..., bit] = value

    # d10 against the start code, then d9 to d6 with d4 as offset, then d5 to d0 plainly
    change(10, decide(10).astype(int))
    change(5, 0)
    change(4, 1)
    for bit in (9, 8, 7, 6):
        change(bit, 1)
        change(bit, decide(bit).astype(int))
    change(4, 0)
    for bit in (5, 4, 3, 2, 1, 0):
        change(bit, 1)
        change(bit, decide(bit).astype(int))
    return bits.astype(int)


def residue(input_fraction, dither, bits, weights_p, weights_n):
    """Top-plate difference P less N after the last decision, with every plate at its raw decision,
    in units of VREF. The N array is the complement of the P array, and its LSB plates tracked at VREF."""
    input_fraction = np.asarray(input_fraction, float)
    tracking = np.concatenate([np.asarray(dither), np.ones(input_fraction.shape + (2,), int)], axis=-1)
    return top_difference(np.asarray(bits), np.asarray(weights_p, float), np.asarray(weights_n, float),
                          input_fraction, tracking)


# -1 dBFS of the codes left after the 3.5 LSB dither, about their middle
RECORD = 1 << 18
CYCLES = 4099
PEAK_LSB = 10 ** (-1 / 20) * (1023 - 3.5) / 2
CENTRE_LSB = (1023 - 3.5) / 2

# the front end maps an input fraction x to code 508 + 496 x at zero dither
ZERO_CODE, SPAN_CODE = 508.0, 496.0


@dataclass
class Parameters:
    """Block parameters at one corner: the array's top-plate steps a side, in VREF units,
    its sampled capacitance, and the comparator's noise and offset in volts."""
    corner: str
    side_weights: np.ndarray
    sampled_farad: float
    temperature_c: float
    noise_v: float
    offset_v: float
    vref: float = 1.2


def sine_fraction(count=RECORD, cycles=CYCLES):
    codes_wanted = CENTRE_LSB + PEAK_LSB * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    return (codes_wanted - ZERO_CODE) / SPAN_CODE


def fixed_weights(side_weights):
    """The logic's starting weights: the array's own, as the estimator holds them."""
    weights, dither_weights = codes.differential_weights(side_weights, side_weights)
    return estimator.fixed(weights), estimator.fixed(dither_weights)


def true_jumps(weights_p, weights_n):
    """Excess step at each calibrated transition of a mismatched array, in LSB."""
    weights, _ = codes.differential_weights(weights_p, weights_n)
    return {bit: weights[list(estimator.ABOVE[bit])].sum() - weights[list(estimator.BELOW[bit])].sum() - 1
            for bit in estimator.CALIBRATED}


def settled_at(trace, truth, tolerance=0.25):
    """First conversion after which every learned jump stays within tolerance of the truth, or None.

    A bit settles only at one of its own accepted windows, so a bit that accepted none has not
    settled, however close its starting weight lies.
    """
    latest = 0
    for bit in estimator.CALIBRATED:
        ends, values = trace[bit]
        outside = np.flatnonzero(np.abs(values / estimator.ONE - truth[bit]) > tolerance)
        if values.size == 0 or (outside.size and outside[-1] == values.size - 1):
            return None
        first = outside[-1] + 1 if outside.size else 0
        latest = max(latest, ends[first] + 1)
    return int(latest)


def run_seed(parameters, seed, fraction, dither, wrong=None, noise_v=None):
    """One mismatch seed: raw decisions, then DOUT before and after calibration, in LSB."""
    rng = np.random.default_rng([seed, 0xA1D1])
    errors = unit_errors(rng, 1, parameters.corner)[0]
    weights_p = mismatched_weights(parameters.side_weights, errors[0])[0]
    weights_n = mismatched_weights(parameters.side_weights, errors[1])[0]
    noise_v = parameters.noise_v if noise_v is None else noise_v
    sampled = fraction + rng.normal(0.0, ktc_sigma(parameters.sampled_farad, parameters.temperature_c) / parameters.vref,
                                    size=fraction.shape)
    raw = convert(sampled, dither, weights_p, weights_n, noise=noise_v / parameters.vref,
                  offset=parameters.offset_v / parameters.vref, rng=rng, wrong=wrong)
    start, start_dither = fixed_weights(parameters.side_weights)
    trace, final = estimator.calibrate(raw, dither, start)
    trace["initial"] = start
    before = estimator.output(raw, dither, start, start_dither) / 4
    after = estimator.output(raw, dither, final, start_dither) / 4
    return before, after, trace, true_jumps(weights_p, weights_n)


def run_seeds(parameters, seeds=100, count=RECORD, cycles=CYCLES, noise_v=None):
    """SNDR before and after calibration, SFDR after, conversions to settle and the true jumps, for
    each seed."""
    fraction = sine_fraction(count, cycles)
    dither = dither_bits(lfsr_states(count))
    times = np.arange(count)
    results = []
    for seed in range(seeds):
        before, after, trace, truth = run_seed(parameters, seed, fraction, dither, noise_v=noise_v)
        results.append((measure.sndr_db(times, before, cycles / count),
                        measure.sndr_db(times, after, cycles / count),
                        measure.sfdr_db(after, cycles),
                        settled_at(trace, truth),
                        truth))
    return results

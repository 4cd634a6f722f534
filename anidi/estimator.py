"""Background weight estimator and output adder, bit for bit as the logic computes them.

Weights are integers in 1/256 LSB. The estimator bins the raw codes by their nominal weighted
sum, so its histograms never depend on the weights it learns.
"""
import numpy as np

NOMINAL = np.array([1, 2, 4, 8, 16, 32, 32, 64, 128, 256, 480])
CALIBRATED = (7, 8, 9, 10)

FRACTION = 8
ONE = 1 << FRACTION

# trial offset of each calibrated bit: d5 for d10, d4 for d9 to d7
OFFSET_BIT = {10: 5, 9: 4, 8: 4, 7: 4}

# bits set just above and just below each calibrated transition, from the set-and-test search
ABOVE = {10: (10, 5), 9: (9, 4), 8: (8, 4), 7: (7, 4)}
BELOW = {
    10: (9, 8, 7, 6, 4, 3, 2, 1, 0),
    9: (8, 7, 6, 5, 3, 2, 1, 0),
    8: (7, 6, 5, 3, 2, 1, 0),
    7: (6, 5, 3, 2, 1, 0),
}

# N1 counts to 2^8, because shorter windows left the learned weights noisier than the array's
# mismatch; three sigma of a flatness count against N1 is 3 sqrt(2 * 256)
WINDOW_BITS = 8
WINDOW = 1 << WINDOW_BITS
FLAT_LIMIT = 68
DIFFERENCE_MIN, DIFFERENCE_MAX = -256, 255
FLAT_MAX = 511

# NBW / 2, the largest step of the learned jump before the one-eighth update
CLAMP = ONE
UPDATE_SHIFT = 3

# DOUT: 12 LSB below a zero code, 1023 / 992 = 33 / 32, quarter LSB
OUTPUT_OFFSET = 12 * ONE
OUTPUT_MAX = 4092


class EstimatorError(ValueError):
    pass


def fixed(weights):
    """Weights in LSB to the logic's integers."""
    return np.round(np.asarray(weights, float) * ONE).astype(np.int64)


def jumps(weights):
    """Excess step at each calibrated transition, over one LSB, for integer weights b0..b10."""
    weights = np.asarray(weights, np.int64)
    return {bit: int(weights[list(ABOVE[bit])].sum() - weights[list(BELOW[bit])].sum() - ONE) for bit in CALIBRATED}


def weights_from_jumps(fixed_weights, learned):
    """Weights with d7 to d10 rebuilt from the learned jumps, smallest first."""
    weights = np.array(fixed_weights, np.int64)
    for bit in CALIBRATED:
        others = [b for b in ABOVE[bit] if b != bit]
        weights[bit] = learned[bit] + ONE + weights[list(BELOW[bit])].sum() - weights[others].sum()
    return weights


def check_stream(raw, dither):
    raw = np.asarray(raw)
    dither = np.asarray(dither)
    if not (np.issubdtype(raw.dtype, np.integer) and np.issubdtype(dither.dtype, np.integer)):
        raise EstimatorError("decisions and dither must be integers")
    if raw.ndim != 2 or raw.shape[1] != 11 or dither.shape != (raw.shape[0], 3):
        raise EstimatorError("raw needs eleven bits and dither three, one row a conversion")
    if raw.size and (raw.min() < 0 or raw.max() > 1 or dither.min() < 0 or dither.max() > 1):
        raise EstimatorError("decisions and dither must be 0 or 1")
    return raw.astype(np.int64), dither.astype(np.int64)


def events(raw, dither, bit):
    """(n0, n1, flat_high, flat_low) of every conversion for one calibrated bit."""
    total = raw @ NOMINAL
    higher = raw[:, bit + 1:] @ NOMINAL[bit + 1:]
    position = total - (higher + NOMINAL[bit] + NOMINAL[OFFSET_BIT[bit]])
    upper_class = dither[:, 2] == 1
    n0 = ~upper_class & ((position == -1) | (position == 0))
    n1 = upper_class & ((position == 1) | (position == 2))
    flat_high = upper_class & ((position == 3) | (position == 4))
    flat_low = ~upper_class & ((position == -3) | (position == -2))
    return n0, n1, flat_high, flat_low


def update(learned, difference):
    """Learned jump after an accepted window whose N0 - N1 count is difference."""
    delta = difference << (FRACTION + 1 - WINDOW_BITS)
    step = min(max(delta - learned, -CLAMP), CLAMP)
    return learned + (step >> UPDATE_SHIFT)


def output(raw, dither, weights, dither_weights):
    """DOUT in quarter LSB from integer weights, saturated to 0 and 1023."""
    raw = np.asarray(raw, np.int64)
    dither = np.asarray(dither, np.int64)
    total = raw @ np.asarray(weights, np.int64) - dither @ np.asarray(dither_weights, np.int64)
    shifted = total - OUTPUT_OFFSET
    scaled = shifted + (shifted >> 5)
    quarter = (scaled + 32) >> (FRACTION - 2)
    return np.clip(quarter, 0, OUTPUT_MAX)


def run(raw, dither, fixed_weights, fixed_dither, cal_en=None):
    """Conversion by conversion, as the logic does it.

    Returns DOUT of each conversion (from the weights before its own update) and the weights
    after each conversion, (conversions, 11).
    """
    raw, dither = check_stream(raw, dither)
    count = raw.shape[0]
    cal_en = np.ones(count, bool) if cal_en is None else np.asarray(cal_en, bool)
    if cal_en.shape != (count,):
        raise EstimatorError("cal_en needs one value a conversion")
    learned = jumps(fixed_weights)
    weights = weights_from_jumps(fixed_weights, learned)
    flags = {bit: events(raw, dither, bit) for bit in CALIBRATED}
    state = {bit: dict(difference=0, n1=0, high=0, low=0, saturated=False) for bit in CALIBRATED}
    dout = np.empty(count, np.int64)
    history = np.empty((count, 11), np.int64)
    for index in range(count):
        dout[index] = output(raw[index], dither[index], weights, fixed_dither)
        for bit in CALIBRATED:
            counters = state[bit]
            if not cal_en[index]:
                counters.update(difference=0, n1=0, high=0, low=0, saturated=False)
                continue
            n0, n1, high, low = (flag[index] for flag in flags[bit])
            if n0:
                if counters["difference"] == DIFFERENCE_MAX:
                    counters["saturated"] = True
                else:
                    counters["difference"] += 1
            if n1:
                if counters["difference"] == DIFFERENCE_MIN:
                    counters["saturated"] = True
                else:
                    counters["difference"] -= 1
                counters["n1"] += 1
            if high:
                counters["high"] = min(counters["high"] + 1, FLAT_MAX)
            if low:
                counters["low"] = min(counters["low"] + 1, FLAT_MAX)
            if counters["n1"] == WINDOW:
                flat = abs(counters["high"] - WINDOW) <= FLAT_LIMIT and abs(counters["low"] - WINDOW) <= FLAT_LIMIT
                if flat and not counters["saturated"]:
                    learned[bit] = update(learned[bit], counters["difference"])
                counters.update(difference=0, n1=0, high=0, low=0, saturated=False)
        weights = weights_from_jumps(fixed_weights, learned)
        history[index] = weights
    return dout, history


def windows(raw, dither, bit):
    """Closing conversion, N0 - N1 and acceptance of every window of one bit, CAL_EN held high."""
    n0, n1, high, low = events(raw, dither, bit)
    ends = np.flatnonzero(n1)[WINDOW - 1::WINDOW]
    if ends.size == 0:
        return ends, ends.copy(), np.zeros(0, bool)
    last = ends[-1] + 1
    starts = np.concatenate([[0], ends[:-1] + 1])
    running = np.cumsum(n0[:last].astype(np.int64) - n1[:last].astype(np.int64))
    before = np.concatenate([[0], running])[starts]
    difference = running[ends] - before

    # the counter saturates once its running count leaves its range
    peak = np.maximum.reduceat(running, starts) - before
    trough = np.minimum.reduceat(running, starts) - before
    saturated = (peak > DIFFERENCE_MAX) | (trough < DIFFERENCE_MIN)

    high_count = np.minimum(np.add.reduceat(high[:last].astype(np.int64), starts), FLAT_MAX)
    low_count = np.minimum(np.add.reduceat(low[:last].astype(np.int64), starts), FLAT_MAX)
    flat = (np.abs(high_count - WINDOW) <= FLAT_LIMIT) & (np.abs(low_count - WINDOW) <= FLAT_LIMIT)
    return ends, difference, flat & ~saturated


def calibrate(raw, dither, fixed_weights):
    """Learned jumps of a whole record, CAL_EN held high.

    Returns {bit: (closing conversions of accepted windows, learned jump after each)} and the
    final weights.
    """
    raw, dither = check_stream(raw, dither)
    learned = jumps(fixed_weights)
    trace = {}
    for bit in CALIBRATED:
        ends, difference, accepted = windows(raw, dither, bit)
        values = []
        for count in difference[accepted]:
            learned[bit] = update(learned[bit], int(count))
            values.append(learned[bit])
        trace[bit] = (ends[accepted], np.array(values, np.int64))
    return trace, weights_from_jumps(fixed_weights, learned)

"""Behavioural model of the converter as built: array, front end, set-and-test search and dither.

Voltages at the top plates are in units of VREF, so a bottom plate that moves from VSS to VREF
moves its side's top plate by its weight. Every array below is vectorised over conversions.
"""
import numpy as np

from anidi import codes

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


def convert(input_fraction, dither, weights_p, weights_n, noise=0.0, offset=0.0, rng=None, wrong=None):
    """Raw decisions (..., 11) of the set-and-test search as the sequencer runs it.

    input_fraction: differential input over VREF at the sampling instant, kT/C included.
    dither: (..., 3) bits d0 to d2. weights_p, weights_n: top-plate steps of b0 to b10 a side,
    broadcast against the conversions. noise, offset: comparator, in units of VREF at the top plates.
    wrong: {bit: top-plate error} added to the comparison of that bit alone, to plant a decision error.
    A decision keeps its bit when the N top plate stands above the P top plate.
    """
    wrong = wrong or {}
    input_fraction = np.asarray(input_fraction, float)
    dither = np.asarray(dither)
    shape = input_fraction.shape
    tracking_lsb_p = np.concatenate([dither, np.ones(shape + (2,), int)], axis=-1)
    bits = np.zeros(shape + (11,), int)
    bits[..., 10] = 1
    bits[..., 5] = 1

    def decide(bit):
        difference = top_difference(bits, weights_p, weights_n, input_fraction, tracking_lsb_p)
        difference = difference + wrong.get(bit, 0.0)
        if noise > 0:
            difference = difference + rng.normal(0.0, noise, size=shape)
        return (difference + offset < 0).astype(int)

    # d10 against the start code, then d9 to d6 with d4 as offset, then d5 to d0 plainly
    bits[..., 10] = decide(10)
    bits[..., 5] = 0
    bits[..., 4] = 1
    for bit in (9, 8, 7, 6):
        bits[..., bit] = 1
        bits[..., bit] = decide(bit)
    bits[..., 4] = 0
    for bit in (5, 4, 3, 2, 1, 0):
        bits[..., bit] = 1
        bits[..., bit] = decide(bit)
    return bits

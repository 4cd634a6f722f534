"""Endpoint-fit linearity and sine-fit SNDR of converter codes."""
import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: at least {least} values are needed, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: a value is not a number")
    return array


def endpoint_fit(inputs, codes):
    """Largest distance of the codes from the line through the two end inputs.

    Returns (error, slope, offset, residuals); the error keeps the sign of the worst residual.
    """
    inputs = _finite("inputs", inputs, 3)
    codes = _finite("codes", codes, 3)
    if inputs.size != codes.size:
        raise MeasureError("inputs and codes differ in length")
    order = np.argsort(inputs)
    low, high = order[0], order[-1]
    if inputs[high] == inputs[low]:
        raise MeasureError("the end inputs are equal")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    if slope <= 0:
        raise MeasureError("the codes do not rise with the input")
    offset = codes[low] - slope * inputs[low]
    residuals = codes - (slope * inputs + offset)
    worst = int(np.argmax(np.abs(residuals)))
    return float(residuals[worst]), float(slope), float(offset), residuals


def sine_fit(times, codes, frequency):
    """Three-parameter least-squares fit of a sine of known frequency (IEEE 1241)."""
    times = _finite("times", times, 8)
    codes = _finite("codes", codes, 8)
    if times.size != codes.size:
        raise MeasureError("times and codes differ in length")
    if not frequency > 0:
        raise MeasureError("the frequency must be positive")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    fitted = basis @ coefficients
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    return amplitude, float(coefficients[2]), codes - fitted


def sndr_db(times, codes, frequency):
    """SNDR of a coherently sampled sine: fitted carrier power over the residual power."""
    amplitude, _, residuals = sine_fit(times, codes, frequency)
    # three fitted parameters leave size - 3 degrees of freedom in the residual
    noise = float(np.sum(residuals ** 2) / (residuals.size - 3))
    if amplitude < 1e-6 * (1 + np.max(np.abs(codes))):
        raise MeasureError("no sine in the codes")
    if noise < 1e-12 * amplitude ** 2:
        raise MeasureError("the residual is exactly zero, so the codes are not a converter's")
    return 10 * np.log10(amplitude ** 2 / 2 / noise)


def reached_by(values, count):
    """The largest figure that at least `count` of the values reach: the low tail, not numpy's percentile."""
    values = _finite("values", values, 1)
    if not 1 <= count <= values.size:
        raise MeasureError(f"{count} of {values.size} values cannot be asked for")
    return float(np.sort(values)[values.size - count])


def sfdr_db(codes, cycles):
    """SFDR of a coherently sampled sine: carrier bin over the largest other bin, DC left out."""
    codes = _finite("codes", codes, 16)
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < codes.size // 2):
        raise MeasureError(f"the carrier must sit on a whole bin below Nyquist, got {cycles}")
    if np.gcd(int(cycles), codes.size) != 1:
        raise MeasureError("cycles and record length share a factor, so the sampling repeats")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    carrier = spectrum[cycles]
    if carrier <= 0:
        raise MeasureError("no sine in the codes")
    spurs = np.delete(spectrum[1:], cycles - 1)
    return 10 * np.log10(carrier / spurs.max())


def transition_inl(codes, count):
    """INL at each code transition from the code density of a sine (IEEE 1241), endpoint fit, in LSB.

    codes: integer output codes of a sine that stays inside 0 and count - 1 and reaches both ends.
    Returns the INL of transitions 1 to count - 1, where transition k sits between codes k - 1 and k.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 4 * count:
        raise MeasureError(f"at least {4 * count} codes are needed for {count} codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasureError("codes must be integers")
    if codes.min() < 0 or codes.max() > count - 1:
        raise MeasureError("a code lies outside the range")
    histogram = np.bincount(codes, minlength=count)
    low = int(np.flatnonzero(histogram)[0])
    high = int(np.flatnonzero(histogram)[-1])
    if high - low < 3:
        raise MeasureError("the sine covers too few codes")
    # the sine's transition levels, from the cumulative density, in units of its amplitude
    cumulative = np.cumsum(histogram)[low:high] / codes.size
    levels = -np.cos(np.pi * cumulative)
    steps = np.arange(low + 1, high + 1)
    slope = (levels[-1] - levels[0]) / (steps[-1] - steps[0])
    inl = (levels - (levels[0] + slope * (steps - steps[0]))) / slope
    result = np.full(count - 1, np.nan)
    result[steps - 1] = inl
    return result


def fit_weights(raw, times, frequency, extra=None, total=1023.0):
    """Bit weights under which the weighted decisions of a sine come closest to a sine.

    raw: (samples, bits) decisions. extra: (samples, n) further known bits (the dither), whose
    weights are fitted alongside and returned second. The weights of raw are scaled to sum to total.
    Solves raw @ w + extra @ v = a cos + b sin + c in the least-squares sense, through the smallest
    singular vector, so that the phase of the sine does not matter.
    """
    raw = np.asarray(raw, float)
    times = _finite("times", times, 8)
    if raw.ndim != 2 or raw.shape[0] != times.size:
        raise MeasureError("raw needs one row a sample")
    if not np.all(np.isin(raw, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    columns = [raw]
    if extra is not None:
        extra = np.asarray(extra, float)
        if extra.ndim != 2 or extra.shape[0] != times.size or not np.all(np.isin(extra, (0, 1))):
            raise MeasureError("extra needs one row of 0 or 1 a sample")
        columns.append(extra)
    if not frequency > 0:
        raise MeasureError("the frequency must be positive")
    phase = 2 * np.pi * frequency * times
    matrix = np.column_stack(columns + [-np.cos(phase), -np.sin(phase), -np.ones_like(phase)])
    _, singular, vectors = np.linalg.svd(matrix, full_matrices=False)
    # a bit that never changes, or copies another, leaves an exact null direction of its own
    if singular[-1] < 1e-9 * singular[0] or singular[-2] < 1e-6 * singular[0]:
        raise MeasureError("a bit never changes or copies another, so its weight is not defined")
    solution = vectors[-1]
    bits = raw.shape[1]
    weights = solution[:bits]
    if abs(weights.sum()) < 1e-12:
        raise MeasureError("the fitted weights sum to zero")
    scale = total / weights.sum()
    fitted_extra = solution[bits:bits + (0 if extra is None else extra.shape[1])] * scale
    return weights * scale, fitted_extra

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

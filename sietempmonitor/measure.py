import math
import os

import numpy as np

KELVIN_OFFSET = 273.15
TARGET_SLOPE_V_PER_K = 1.8e-3


def _series(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _pair(x_name, x, y_name, y, minimum=1):
    x_array = _series(x_name, x, minimum)
    y_array = _series(y_name, y, minimum)
    if x_array.size != y_array.size:
        raise ValueError(f"{x_name} has {x_array.size} points but {y_name} has {y_array.size}")
    return x_array, y_array


def _record(times, values):
    times, values = _pair("times", times, "values", values)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise strictly")
    return times, values


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def read_table(path, columns, singlescale=False):
    """Read a wrdata file written for `columns` vectors.

    By default every vector is preceded by its own copy of the scale, as
    wrdata writes it, and each copy must agree with the first. With
    singlescale=True (ngspice's wr_singlescale) the scale appears once.
    Returns the scale and a list holding one array per vector.
    """
    if isinstance(columns, bool) or not isinstance(columns, (int, np.integer)) or columns < 1:
        raise ValueError(f"columns must be a positive integer, got {columns!r}")
    if not os.path.isfile(path):
        raise ValueError(f"no such file: {path}")
    width = columns + 1 if singlescale else 2 * columns

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: expected {width} numbers, found {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")

    table = np.array(rows)
    scale = table[:, 0]
    if singlescale:
        return scale, [table[:, 1 + index] for index in range(columns)]
    for index in range(1, columns):
        if not np.array_equal(table[:, 2 * index], scale):
            raise ValueError(f"{path}: scale column of vector {index + 1} differs from the first")
    return scale, [table[:, 2 * index + 1] for index in range(columns)]


def fit_line(x, y):
    """Least-squares slope and intercept of y against x."""
    x, y = _pair("x", x, "y", y, minimum=2)
    if np.ptp(x) == 0:
        raise ValueError("x must hold at least two distinct values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def slope_mv_per_k(temps_c, volts):
    """Best-fit slope in mV/K, with its sign."""
    slope, _ = fit_line(temps_c, volts)
    return slope * 1e3


def nonlinearity_c(temps_c, volts):
    """Largest deviation from the best-fit line, in C, as a magnitude."""
    temps, volts = _pair("temps_c", temps_c, "volts", volts, minimum=3)
    slope, intercept = fit_line(temps, volts)
    if abs(slope) * np.ptp(temps) <= 1e-12 * np.max(np.abs(volts)):
        raise ValueError("the fitted slope is zero")
    deviation = volts - (slope * temps + intercept)
    return float(np.max(np.abs(deviation)) / abs(slope))


def trim_error_c(temps_c, volts, slope_v_per_k=TARGET_SLOPE_V_PER_K):
    """Signed error in C against slope * absolute temperature, at its worst.

    Returns the error of largest magnitude with its sign, and the
    temperature at which it occurs. Of equal magnitudes the first wins.
    """
    temps, volts = _pair("temps_c", temps_c, "volts", volts)
    slope = _number("slope_v_per_k", slope_v_per_k)
    if slope <= 0:
        raise ValueError(f"slope_v_per_k must be positive, got {slope}")
    error = volts / slope - (temps + KELVIN_OFFSET)
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), float(temps[worst])


def error_at_c(temps_c, volts, temp_c, ideal_trim_c=None, slope_v_per_k=TARGET_SLOPE_V_PER_K):
    """Signed error in C at temp_c against slope * absolute temperature.

    With ideal_trim_c, the record is first scaled so that its value at that
    temperature is exact, as a continuous gain trim would leave it.
    """
    slope = _number("slope_v_per_k", slope_v_per_k)
    if slope <= 0:
        raise ValueError(f"slope_v_per_k must be positive, got {slope}")
    temp = _number("temp_c", temp_c)
    scale = 1.0
    if ideal_trim_c is not None:
        trim_temp = _number("ideal_trim_c", ideal_trim_c)
        at_trim = value_at(temps_c, volts, trim_temp)
        if at_trim <= 0:
            raise ValueError(f"the record is {at_trim} V at {trim_temp} C, so no gain trims it")
        scale = slope * (trim_temp + KELVIN_OFFSET) / at_trim
    return scale * value_at(temps_c, volts, temp) / slope - (temp + KELVIN_OFFSET)


def value_at(times, values, t):
    """Value at time t by linear interpolation, inside the record only."""
    times, values = _record(times, values)
    t = _number("t", t)
    if t < times[0] or t > times[-1]:
        raise ValueError(f"t = {t} lies outside the record {times[0]} .. {times[-1]}")
    return float(np.interp(t, times, values))


def settle_error(times, values, t, reference):
    """Magnitude of the difference between the value at t and reference."""
    reference = _number("reference", reference)
    return abs(value_at(times, values, t) - reference)


def settle_time(times, values, start, final, tolerance=0.01, end=None):
    """Time after start from which the signal stays within tolerance * |final| of final.

    The band must hold up to end, or to the end of the record without it.
    The entry into the band is interpolated between the last sample outside
    it and the next.
    """
    times, values = _record(times, values)
    if end is not None:
        end = _number("end", end)
        if end <= _number("start", start):
            raise ValueError(f"end {end} must follow start {start}")
        end_value = value_at(times, values, end)
        before = times < end
        times = np.append(times[before], end)
        values = np.append(values[before], end_value)
    final = _number("final", final)
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if final == 0:
        raise ValueError("final must be nonzero, since the band is relative to it")
    band = tolerance * abs(final)

    start_value = value_at(times, values, start)
    later = times > start
    span_times = np.concatenate(([start], times[later]))
    span_values = np.concatenate(([start_value], values[later]))

    outside = np.abs(span_values - final) > band
    if outside[-1]:
        raise ValueError(f"the signal does not settle within {tolerance:g} of {final:g} by the end of the record")
    if not outside.any():
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = final + band if span_values[last] > final else final - band
    fraction = (edge - span_values[last]) / (span_values[last + 1] - span_values[last])
    entry = span_times[last] + fraction * (span_times[last + 1] - span_times[last])
    return float(entry - start)


def excursions(times, values, start, end, reference):
    """Largest distances above and below reference from start to end, both as magnitudes.

    The values at start and end are interpolated. A side that the signal
    never reaches gives zero.
    """
    times, values = _record(times, values)
    start = _number("start", start)
    end = _number("end", end)
    reference = _number("reference", reference)
    if end <= start:
        raise ValueError(f"end {end} must follow start {start}")
    inside = (times > start) & (times < end)
    span = np.concatenate(([value_at(times, values, start)], values[inside], [value_at(times, values, end)]))
    deviation = span - reference
    return max(0.0, float(np.max(deviation))), max(0.0, float(-np.min(deviation)))


def averaged_noise(frequencies, density, count, spacing):
    """Rms noise of the mean of `count` readings taken `spacing` seconds apart.

    density is a one-sided noise spectrum in V/sqrt(Hz) at the rising
    frequencies given, as .noise writes it. The variance of the mean is the
    integral of density^2 |sin(pi f N T) / (N sin(pi f T))|^2 over the
    spectrum's own band, with the spectrum interpolated linearly in log-log.
    """
    frequencies, density = _pair("frequencies", frequencies, "density", density, minimum=2)
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise strictly")
    if frequencies[0] <= 0:
        raise ValueError(f"frequencies must be positive, got {frequencies[0]}")
    if np.any(density <= 0):
        raise ValueError("density must be positive at every frequency")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    spacing = _number("spacing", spacing)
    if spacing <= 0:
        raise ValueError(f"spacing must be positive, got {spacing}")

    # The weight's lobes are 1/(N T) wide and return to 1 at every multiple of 1/T, so a uniform
    # grid of a sixteenth of a lobe follows them, and a log grid follows the spectrum below.
    low, high = frequencies[0], frequencies[-1]
    lobe = 1.0 / (count * spacing)
    logarithmic = np.logspace(np.log10(low), np.log10(high), int(np.ceil(np.log10(high / low) * 200)) + 1)
    uniform = np.arange(0.0, high, lobe / 16)
    grid = np.union1d(np.union1d(frequencies, logarithmic), uniform[uniform > low])

    log_frequency = np.log(frequencies)
    log_density = np.log(density)
    variance = 0.0
    chunk = 1 << 18
    for first in range(0, grid.size - 1, chunk):
        piece = grid[first:first + chunk + 1]
        power = np.exp(2 * np.interp(np.log(piece), log_frequency, log_density))
        variance += float(np.trapezoid(power * mean_weight(piece, count, spacing), piece))
    return math.sqrt(variance)


def mean_weight(frequencies, count, spacing):
    """Power gain from a tone to the mean of `count` readings `spacing` seconds apart."""
    phase = np.pi * np.asarray(frequencies, dtype=float) * spacing
    denominator = count * np.sin(phase)
    aliased = np.abs(np.sin(phase)) < 1e-9
    ratio = np.sin(count * phase) / np.where(aliased, 1.0, denominator)
    return np.where(aliased, 1.0, ratio**2)

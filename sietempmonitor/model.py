import math
from dataclasses import dataclass, fields

import numpy as np

from sietempmonitor.measure import KELVIN_OFFSET, _number, _pair
from sietempmonitor.trim import HIGHEST_CODE, LOWEST_CODE, NOMINAL_CODE

T0_K = 300.15


@dataclass(frozen=True)
class Parameters:
    v0: float  # V at vtap, T0, code 16
    slope: float  # V/K at vtap, code 16
    curvature: float  # V/K^2 at vtap, code 16
    step: float  # gain per code
    offset: float  # V, follower's output over its input


# Figure names that the model bench prints, with the scale from the field's unit to the figure's.
FIGURES = {
    "v0": ("v0_mv", 1e3),
    "slope": ("slope_mv_per_k", 1e3),
    "curvature": ("curvature_nv_per_k2", 1e9),
    "step": ("step_pct", 1e2),
    "offset": ("offset_mv", 1e3),
}


def vout(params, temp_k, code=NOMINAL_CODE):
    """Output in volts at temp_k (K) and a trim code."""
    delta = np.asarray(temp_k, dtype=float) - T0_K
    at_tap = params.v0 + params.slope * delta + params.curvature * delta**2
    return (1.0 + params.step * (code - NOMINAL_CODE)) * at_tap + params.offset


def to_figures(params):
    return {name: getattr(params, field) * scale for field, (name, scale) in FIGURES.items()}


def from_figures(figures):
    """Parameters from the model bench's figures, by name. Every figure must be there and finite."""
    values = {}
    for field in fields(Parameters):
        name, scale = FIGURES[field.name]
        if name not in figures:
            raise ValueError(f"figure {name} is missing")
        try:
            number = float(figures[name])
        except (TypeError, ValueError):
            raise ValueError(f"figure {name} is not a number: {figures[name]!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is not finite: {number}")
        values[field.name] = number / scale
    return Parameters(**values)


# PARAMETER EXTRACTION
def _sweep(temps_c, volts, minimum):
    temps, volts = _pair("temps_c", temps_c, "volts", volts, minimum)
    if np.unique(temps).size < minimum:
        raise ValueError(f"temps_c must hold at least {minimum} distinct temperatures")
    return temps, volts


def fit_temperature(temps_c, volts):
    """Least-squares v0, slope and curvature of volts against T - T0, T in kelvin."""
    temps, volts = _sweep(temps_c, volts, 3)
    curvature, slope, v0 = np.polyfit(temps + KELVIN_OFFSET - T0_K, volts, 2)
    return float(v0), float(slope), float(curvature)


def step_from_codes(readings):
    """Gain per code from readings by code, taken at one temperature with code 16 among them.

    The ratios to code 16's reading are fitted by a line through 1 at code 16, so that the
    step follows the model's gain law.
    """
    if not isinstance(readings, dict):
        raise ValueError(f"readings must map codes to volts, got {readings!r}")
    values = {}
    for code, reading in readings.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"code must be an integer, got {code!r}")
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise ValueError(f"code {code} lies outside {LOWEST_CODE} to {HIGHEST_CODE}")
        number = _number(f"reading at code {code}", reading)
        if number <= 0:
            raise ValueError(f"reading at code {code} is {number} V, not positive")
        values[int(code)] = number
    if NOMINAL_CODE not in values:
        raise ValueError(f"no reading at code {NOMINAL_CODE}")
    if len(values) < 2:
        raise ValueError(f"a code other than {NOMINAL_CODE} is needed")

    codes = np.array([code - NOMINAL_CODE for code in values], dtype=float)
    ratios = np.array([reading / values[NOMINAL_CODE] - 1.0 for reading in values.values()])
    return float(np.dot(codes, ratios) / np.dot(codes, codes))


def follower_offset(temps_c, volts_in, volts_out):
    """Follower's output over its input, as one constant over the sweep."""
    temps, volts_in = _sweep(temps_c, volts_in, 2)
    _, volts_out = _pair("temps_c", temps, "volts_out", volts_out, 2)
    # The mean is taken because the offset drifts nearly linearly with temperature, and the
    # mean splits that drift evenly between the two ends of the sweep.
    return float(np.mean(volts_out - volts_in))


def max_error(temps_c, model, transistors):
    """Largest magnitude of model minus transistors, and the temperature at which it occurs.

    Of equal magnitudes the first wins.
    """
    temps, model = _pair("temps_c", temps_c, "model", model)
    _, transistors = _pair("temps_c", temps, "transistors", transistors)
    error = np.abs(model - transistors)
    worst = int(np.argmax(error))
    return float(error[worst]), float(temps[worst])

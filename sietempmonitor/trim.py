import math
import numbers

KELVIN_OFFSET = 273.15
TARGET_SLOPE_V_PER_K = 1.8e-3
NOMINAL_CODE = 16
LOWEST_CODE = 0
HIGHEST_CODE = 31
STEP = 0.004
TEMP_RANGE_C = (-40.0, 125.0)


class TrimError(ValueError):
    """A reading, temperature or code from which no trim code can be given."""


def gain(code, step=STEP):
    """Gain of the output at a trim code, relative to code 16."""
    return 1.0 + step * (code - NOMINAL_CODE)


def _finite(name, value):
    if value is None:
        raise TrimError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise TrimError(f"{name} must be finite, got {number}")
    return number


def trim_code(reading_v, temp_c, code=NOMINAL_CODE, step=STEP):
    """Code whose gain brings the reading closest to 1.8 mV/K times absolute temperature.

    reading_v is vout in volts, read at temp_c (C) while the part ran at
    trim code `code`. The gain is linear in the code, so the closest code
    is the wanted fractional code rounded to the nearest integer. A
    fraction of exactly one half rounds towards code 16, which keeps a
    negative step the exact mirror of a positive one. The result is
    accepted while the nearest code lies within 0 to 31, so the wanted
    fractional code may reach -0.5 and 31.5 but not beyond.
    """
    reading = _finite("reading", reading_v)
    temp = _finite("temperature", temp_c)
    step = _finite("step", step)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"code must be an integer, got {code!r}")
    code = int(code)

    if not TEMP_RANGE_C[0] <= temp <= TEMP_RANGE_C[1]:
        raise TrimError(f"temperature {temp} C lies outside {TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C")
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise TrimError(f"code {code} lies outside {LOWEST_CODE} to {HIGHEST_CODE}")
    if step == 0:
        raise TrimError("step must be nonzero")
    if min(gain(LOWEST_CODE, step), gain(HIGHEST_CODE, step)) <= 0:
        raise TrimError(f"step {step} gives a gain that is not positive within the code range")
    if reading <= 0:
        raise TrimError(f"reading {reading} V is not positive, so the output falls or is absent")

    untrimmed = reading / gain(code, step)
    target = TARGET_SLOPE_V_PER_K * (temp + KELVIN_OFFSET)
    wanted = NOMINAL_CODE + (target / untrimmed - 1.0) / step

    nearest = math.floor(wanted + 0.5) if wanted < NOMINAL_CODE else math.ceil(wanted - 0.5)
    if not LOWEST_CODE <= nearest <= HIGHEST_CODE:
        raise TrimError(
            f"reading {reading} V at {temp} C needs code {wanted:.2f}, "
            f"outside {LOWEST_CODE} to {HIGHEST_CODE}"
        )
    return int(nearest)

import math
import numbers

KELVIN_OFFSET = 273.15
TARGET_SLOPE_V_PER_K = 1.8e-3
NOMINAL_CODE = 16
LOWEST_CODE = 0
HIGHEST_CODE = 31
STEP = 0.004
TEMP_RANGE_C = (-40.0, 125.0)

# The macro's noise on the 2 pF sampling capacitor is largest at ff_hot, 0.303 mV rms a reading, and at
# most 0.289 mV at the crossings. The default sits about 15 % above it, for the blocks still on their
# schematics, so that a good part's set is not refused.
READING_NOISE_V = 0.35e-3
# The microcontroller's converter is not part of this design and its noise is not known here, so the
# default adds none and the refusal stays as tight as the macro's noise alone. A caller passes its own
# converter's figure, quantisation included (0.13 mV rms for 12 bits over 1.8 V).
ADC_NOISE_V = 0.0
# A set is refused when its sample deviation exceeds twice the noise, which 16 readings of
# noise alone do with a chance near 1e-7, and when its first and last quarters differ by more
# than four standard deviations of that difference, near 6e-5.
SPREAD_LIMIT = 2.0
DRIFT_LIMIT = 4.0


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


def _readings(readings_v):
    if readings_v is None:
        raise TrimError("reading is missing")
    if isinstance(readings_v, numbers.Real) and not isinstance(readings_v, bool):
        return [_finite("reading", readings_v)]
    if isinstance(readings_v, (str, bytes)):
        raise TrimError(f"reading must be a number, got {readings_v!r}")
    try:
        values = list(readings_v)
    except TypeError:
        raise TrimError(f"readings must be a number or a sequence of numbers, got {readings_v!r}") from None
    if not values:
        raise TrimError("readings are missing, the set is empty")
    return [_finite(f"reading {index}", value) for index, value in enumerate(values)]


def mean_reading(readings_v, noise_v=READING_NOISE_V, adc_noise_v=ADC_NOISE_V):
    """Mean of one or more readings of vout taken at one temperature and code.

    A reading carries the macro's noise noise_v and the converter's own noise
    adc_noise_v, taken together as their root sum of squares. A set of several
    readings is refused if its sample deviation is more than SPREAD_LIMIT
    times that noise, which shows ripple, a fault or a large settling tail,
    or if the means of its first and last quarters differ by more than
    DRIFT_LIMIT standard deviations of that difference, which shows an output
    still settling after a wake-up even where the spread looks like noise.
    Sets of fewer than four readings compare the first and the last reading.
    """
    values = _readings(readings_v)
    macro_noise = _finite("noise", noise_v)
    if macro_noise <= 0:
        raise TrimError(f"noise must be positive, got {macro_noise}")
    adc_noise = _finite("ADC noise", adc_noise_v)
    if adc_noise < 0:
        raise TrimError(f"ADC noise must not be negative, got {adc_noise}")
    noise = math.hypot(macro_noise, adc_noise)

    count = len(values)
    mean = math.fsum(values) / count
    if count == 1:
        return mean

    deviation = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    if deviation > SPREAD_LIMIT * noise:
        raise TrimError(
            f"the {count} readings spread {deviation * 1e3:.3f} mV rms, more than the "
            f"{SPREAD_LIMIT * noise * 1e3:.3f} mV that the noise of a reading allows, so the output is not steady (ripple, a fault, or a large settling tail)"
        )
    quarter = max(1, count // 4)
    first = math.fsum(values[:quarter]) / quarter
    last = math.fsum(values[-quarter:]) / quarter
    allowed = DRIFT_LIMIT * noise * math.sqrt(2.0 / quarter)
    if abs(last - first) > allowed:
        raise TrimError(
            f"the last quarter of the readings differs from the first by {(last - first) * 1e3:+.3f} mV, "
            f"more than the {allowed * 1e3:.3f} mV that the noise of a reading allows, so the output is still settling"
        )

    return mean


def trim_code(readings_v, temp_c, code=NOMINAL_CODE, step=STEP, noise_v=READING_NOISE_V, adc_noise_v=ADC_NOISE_V):
    """Code whose gain brings the mean reading closest to 1.8 mV/K times absolute temperature.

    readings_v is one reading of vout in volts, or a sequence of them in the
    order taken, read at temp_c (C) while the part ran at trim code `code`.
    Their mean is used, and the set is refused as mean_reading describes,
    with noise_v the macro's noise and adc_noise_v the converter's.
    The macro's noise is correlated, so the mean of 16 readings 2.2 us apart
    keeps about 0.15 mV rms of it and the mean of 64 about 0.12 mV.

    The gain is linear in the code, so the closest code is the wanted
    fractional code rounded to the nearest integer. A fraction of exactly one
    half rounds towards code 16, which keeps a negative step the exact mirror
    of a positive one. The result is accepted while the nearest code lies
    within 0 to 31, so the wanted fractional code may reach -0.5 and 31.5 but
    not beyond.
    """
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

    reading = mean_reading(readings_v, noise_v, adc_noise_v)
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

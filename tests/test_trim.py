import math
import random

import pytest

from sietempmonitor.trim import ADC_NOISE_V, READING_NOISE_V, STEP, TrimError, gain, mean_reading, trim_code

SLOPE = 1.8e-3


def target(temp_c):
    return SLOPE * (temp_c + 273.15)


def reading_for(exact_code, temp_c=27.0, code=16, step=STEP):
    """The reading, taken at `code`, of a part that `exact_code` would trim exactly."""
    return target(temp_c) / gain(exact_code, step) * gain(code, step)


# KNOWN CODE
def test_synthetic_reading_gives_its_code():
    assert trim_code(reading_for(20), 27.0) == 20


def test_known_code_at_other_temperatures():
    assert trim_code(reading_for(7, temp_c=-40.0), -40.0) == 7
    assert trim_code(reading_for(25, temp_c=125.0), 125.0) == 25


def test_exact_part_keeps_nominal():
    assert trim_code(target(27.0), 27.0) == 16


def test_reading_taken_at_code_10():
    reading = reading_for(20, code=10)
    assert reading < reading_for(20)
    assert trim_code(reading, 27.0, code=10) == 20
    assert trim_code(reading, 27.0) == 26


def test_returns_int():
    assert type(trim_code(reading_for(20), 27.0)) is int


# FLIPPED SIGN
def test_negative_step_gives_mirror_code():
    for code in (0, 5, 20, 31):
        mirror = 16 - (code - 16)
        if 0 <= mirror <= 31:
            assert trim_code(reading_for(code), 27.0, step=-STEP) == mirror


def test_negative_reading_refused():
    with pytest.raises(TrimError, match="not positive"):
        trim_code(-reading_for(20), 27.0)
    with pytest.raises(TrimError, match="not positive"):
        trim_code(0.0, 27.0)


# DECISION BOUNDARY
def boundary_reading(offset):
    """Reading whose wanted gain lies `offset` codes above the midpoint of 20 and 21."""
    wanted = 1 + STEP * (20.5 + offset - 16)
    return target(27.0) / wanted


def test_either_side_of_boundary_in_both_orders():
    below, above = boundary_reading(-0.01), boundary_reading(0.01)
    assert [trim_code(below, 27.0), trim_code(above, 27.0)] == [20, 21]
    assert [trim_code(above, 27.0), trim_code(below, 27.0)] == [21, 20]


def test_midpoint_stays_mirrored():
    midpoint = boundary_reading(0.0)
    assert trim_code(midpoint, 27.0) in (20, 21)
    assert trim_code(midpoint, 27.0) + trim_code(midpoint, 27.0, step=-STEP) == 32


# ENDS OF THE RANGE
@pytest.mark.parametrize("code", [0, 16, 31])
def test_codes_reached(code):
    assert trim_code(reading_for(code), 27.0) == code


@pytest.mark.parametrize("fraction", [-0.45, 31.45])
def test_within_half_code_of_the_ends_accepted(fraction):
    assert trim_code(reading_for(fraction), 27.0) == round(fraction)


@pytest.mark.parametrize("fraction", [-1.0, -0.55, 31.55, 32.0])
def test_beyond_the_ends_fails(fraction):
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim_code(reading_for(fraction), 27.0)


# REFUSED INPUT
@pytest.mark.parametrize("reading", [None, math.nan, math.inf, -math.inf, "0.54"])
def test_missing_or_garbled_reading_fails(reading):
    with pytest.raises(TrimError):
        trim_code(reading, 27.0)


def test_missing_reading_message():
    with pytest.raises(TrimError, match="missing"):
        trim_code(None, 27.0)


@pytest.mark.parametrize("temp", [-40.1, 125.1, math.nan, None])
def test_temperature_outside_range_fails(temp):
    with pytest.raises(TrimError):
        trim_code(0.54, temp)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_temperature_at_range_ends_accepted(temp):
    assert trim_code(target(temp), temp) == 16


@pytest.mark.parametrize("code", [-1, 32, 16.0, True])
def test_bad_code_argument_fails(code):
    with pytest.raises(TrimError):
        trim_code(0.54, 27.0, code=code)


def test_bad_step_fails():
    with pytest.raises(TrimError):
        trim_code(0.54, 27.0, step=0.0)
    with pytest.raises(TrimError):
        trim_code(0.54, 27.0, step=0.1)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# MANY READINGS
def noisy(center, count, sigma=READING_NOISE_V, seed=5):
    generator = random.Random(seed)
    return [center + generator.gauss(0.0, sigma) for _ in range(count)]


def test_noisy_set_gives_its_code():
    for code in (3, 20, 29):
        assert trim_code(noisy(reading_for(code), 64), 27.0) == code


def test_mean_decides_between_codes():
    # Three readings lie inside code 20 and one far inside code 21, so only their mean, not
    # the first, the last or the median reading, gives code 21.
    inside, outside = boundary_reading(-0.3), boundary_reading(0.96)
    assert trim_code(inside, 27.0) == 20
    assert trim_code([inside] * 3 + [outside], 27.0, noise_v=2e-3) == 21
    assert trim_code([outside] + [inside] * 3, 27.0, noise_v=2e-3) == 21


def test_mean_of_set_is_its_mean():
    readings = noisy(0.54, 16, seed=11)
    assert mean_reading(readings) == pytest.approx(sum(readings) / 16, abs=1e-12)


def test_single_reading_in_a_list():
    assert trim_code([reading_for(20)], 27.0) == 20


def test_set_with_too_much_spread_refused():
    with pytest.raises(TrimError, match="spread"):
        trim_code(noisy(reading_for(20), 64, sigma=5 * READING_NOISE_V), 27.0)


def test_ripple_refused():
    ripple = [reading_for(20) + 5e-3 * math.sin(2 * math.pi * index / 7.3) for index in range(64)]
    with pytest.raises(TrimError, match="spread"):
        trim_code(ripple, 27.0)


def test_spread_within_noise_accepted_with_larger_noise():
    readings = noisy(reading_for(20), 64, sigma=5 * READING_NOISE_V)
    assert trim_code(readings, 27.0, noise_v=5 * READING_NOISE_V) == 20


def settling(final, count, start_error, tau_readings, seed=3):
    generator = random.Random(seed)
    return [final - start_error * math.exp(-index / tau_readings) + generator.gauss(0.0, READING_NOISE_V / 4)
            for index in range(count)]


@pytest.mark.parametrize("start_error", [2e-3, -2e-3])
def test_drifting_set_refused_in_both_directions(start_error):
    # The spread of this tail passes for noise, so only the quarters show it.
    readings = settling(reading_for(20), 32, start_error, 10.0)
    assert mean_reading(readings[:1]) == readings[0]
    with pytest.raises(TrimError, match="still settling"):
        trim_code(readings, 27.0)


def test_large_settling_tail_refused():
    with pytest.raises(TrimError, match="not steady"):
        trim_code(settling(reading_for(20), 32, 12.8e-3, 10.0), 27.0)


def test_settled_set_accepted():
    assert trim_code(settling(reading_for(20), 32, 3e-3, 0.5), 27.0) == 20


@pytest.mark.parametrize("readings", [[], [0.54, None], [0.54, math.nan], [0.54, "0.54"], object()])
def test_garbled_set_fails(readings):
    with pytest.raises(TrimError):
        trim_code(readings, 27.0)


def test_empty_set_message():
    with pytest.raises(TrimError, match="missing"):
        trim_code([], 27.0)


@pytest.mark.parametrize("noise", [0.0, -1e-3, math.nan, None])
def test_bad_noise_fails(noise):
    with pytest.raises(TrimError):
        trim_code([0.54, 0.5401], 27.0, noise_v=noise)


# ADC NOISE
def alternating(center, deviation, count=16):
    """Readings alternating about center whose sample deviation is exactly `deviation`."""
    amplitude = deviation * math.sqrt((count - 1) / count)
    return [center + amplitude * (-1) ** index for index in range(count)]


def test_set_accepted_only_with_the_adc_noise():
    # With the converter as noisy as the macro, the limit is 2 sqrt(2) times the macro's noise.
    # 2.4 times passes there, and fails on the macro's noise alone or on the larger of the two.
    readings = alternating(reading_for(20), 2.4 * READING_NOISE_V)
    assert trim_code(readings, 27.0, adc_noise_v=READING_NOISE_V) == 20
    with pytest.raises(TrimError, match="spread"):
        trim_code(readings, 27.0, adc_noise_v=0.0)


def test_adc_noise_adds_as_root_sum_of_squares():
    # 3.3 times the macro's noise would pass a plain sum of the two noises, 4 times.
    readings = alternating(reading_for(20), 3.3 * READING_NOISE_V)
    with pytest.raises(TrimError, match="spread"):
        trim_code(readings, 27.0, adc_noise_v=READING_NOISE_V)


def test_default_adc_noise_is_used():
    limit = 2 * math.hypot(READING_NOISE_V, ADC_NOISE_V)
    assert mean_reading(alternating(0.54, 0.99 * limit)) == pytest.approx(0.54, abs=1e-12)
    with pytest.raises(TrimError, match="spread"):
        mean_reading(alternating(0.54, 1.01 * limit))


@pytest.mark.parametrize("noise", [-1e-4, math.nan, None, "0.2e-3"])
def test_bad_adc_noise_fails(noise):
    with pytest.raises(TrimError):
        trim_code([0.54, 0.5401], 27.0, adc_noise_v=noise)

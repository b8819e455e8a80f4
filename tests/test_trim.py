import math

import pytest

from sietempmonitor.trim import STEP, TrimError, gain, trim_code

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

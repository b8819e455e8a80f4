import math
from pathlib import Path

import numpy as np
import pytest

from sietempmonitor.measure import (
    averaged_noise,
    error_at_c,
    excursions,
    fit_line,
    mean_weight,
    nonlinearity_c,
    read_table,
    settle_error,
    settle_time,
    slope_mv_per_k,
    trim_error_c,
    value_at,
)

CASES = Path(__file__).parent / "cases"

# -40 to 125 C in 5 C steps, 34 points centred on 42.5 C
TEMPS = np.arange(-40.0, 125.1, 5.0)
IDEAL = 1.8e-3 * (TEMPS + 273.15)


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


# READ_TABLE
# wrdata_divider.txt is written by ngspice from wrdata_divider.sp beside it.
def test_read_table_ngspice_record():
    scale, (mid, low) = read_table(CASES / "wrdata_divider.txt", 2)
    assert scale.tolist() == [0.0, 0.25, 0.5, 0.75, 1.0]
    assert mid == pytest.approx(0.75 * scale, abs=1e-12)
    assert low == pytest.approx(0.5 * scale, abs=1e-12)


def test_read_table_single_scale(tmp_path):
    path = write(tmp_path, "0 1 2\n1 3 4\n")
    scale, (first, second) = read_table(path, 2, singlescale=True)
    assert scale.tolist() == [0.0, 1.0]
    assert first.tolist() == [1.0, 3.0]
    assert second.tolist() == [2.0, 4.0]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_table(tmp_path / "absent.txt", 1)


def test_read_table_empty_file(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        read_table(write(tmp_path, "\n \n"), 1)


def test_read_table_garbled_line(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        read_table(write(tmp_path, "0 1\n1 x2\n"), 1)


def test_read_table_nan(tmp_path):
    with pytest.raises(ValueError, match="non-finite"):
        read_table(write(tmp_path, "0 1\n1 nan\n"), 1)


def test_read_table_short_line(tmp_path):
    with pytest.raises(ValueError, match="expected 4"):
        read_table(write(tmp_path, "0 1 0 2\n1 3 1\n"), 2)


def test_read_table_wrong_column_count(tmp_path):
    with pytest.raises(ValueError, match="expected 2"):
        read_table(CASES / "wrdata_divider.txt", 1)


def test_read_table_scale_copies_differ(tmp_path):
    with pytest.raises(ValueError, match="scale column"):
        read_table(write(tmp_path, "0 1 0 2\n1 3 2 4\n"), 2)


def test_read_table_bad_column_argument():
    with pytest.raises(ValueError):
        read_table(CASES / "wrdata_divider.txt", 0)


# FIT_LINE AND SLOPE
def test_fit_line_known_line():
    slope, intercept = fit_line(TEMPS, IDEAL)
    assert slope == pytest.approx(1.8e-3, rel=1e-12)
    assert intercept == pytest.approx(1.8e-3 * 273.15, rel=1e-12)


def test_slope_keeps_sign():
    assert slope_mv_per_k(TEMPS, IDEAL) == pytest.approx(1.8, rel=1e-12)
    assert slope_mv_per_k(TEMPS, -IDEAL) == pytest.approx(-1.8, rel=1e-12)


def test_fit_line_refuses_bad_input():
    with pytest.raises(ValueError):
        fit_line([], [])
    with pytest.raises(ValueError):
        fit_line([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        fit_line([1.0, math.nan], [1.0, 2.0])
    with pytest.raises(ValueError):
        fit_line([1.0, 1.0], [1.0, 2.0])


# NONLINEARITY
def test_nonlinearity_of_parabola():
    # With x = T - 42.5 on this grid, mean(x^2) = 2406.25 and max(x^2) = 6806.25,
    # so c * x^2 leaves 4400 c at both ends after the best-fit line.
    curvature = 1e-7
    volts = IDEAL + curvature * (TEMPS - 42.5) ** 2
    assert nonlinearity_c(TEMPS, volts) == pytest.approx(4400 * curvature / 1.8e-3, rel=1e-9)
    assert nonlinearity_c(TEMPS, IDEAL - curvature * (TEMPS - 42.5) ** 2) == pytest.approx(
        4400 * curvature / 1.8e-3, rel=1e-9
    )


def test_nonlinearity_of_falling_line_is_magnitude():
    volts = -IDEAL + 1e-7 * (TEMPS - 42.5) ** 2
    assert nonlinearity_c(TEMPS, volts) == pytest.approx(4400e-7 / 1.8e-3, rel=1e-9)


def test_nonlinearity_picks_larger_bump_either_order():
    small, large = 0.2e-3, -0.6e-3
    first = IDEAL.copy()
    first[0] += large
    first[-1] += small
    last = IDEAL.copy()
    last[0] += small
    last[-1] += large
    expected = []
    for volts in (first, last):
        slope, intercept = np.polyfit(TEMPS, volts, 1)
        expected.append(np.max(np.abs(volts - slope * TEMPS - intercept)) / slope)
    assert nonlinearity_c(TEMPS, first) == pytest.approx(expected[0], rel=1e-9)
    assert nonlinearity_c(TEMPS, last) == pytest.approx(expected[1], rel=1e-9)
    assert expected[0] > 0.25


def test_nonlinearity_of_straight_line_is_zero():
    assert nonlinearity_c(TEMPS, IDEAL) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_refuses_bad_input():
    with pytest.raises(ValueError):
        nonlinearity_c(TEMPS[:2], IDEAL[:2])
    with pytest.raises(ValueError):
        nonlinearity_c(TEMPS, IDEAL[:-1])
    with pytest.raises(ValueError):
        nonlinearity_c(TEMPS, np.where(TEMPS == 0, np.inf, IDEAL))
    with pytest.raises(ValueError):
        nonlinearity_c(TEMPS, np.full_like(TEMPS, 0.5))


# TRIM ERROR
def test_trim_error_exact_is_zero():
    error, _ = trim_error_c(TEMPS, IDEAL)
    assert error == pytest.approx(0, abs=1e-9)


def test_trim_error_negative_worst_first_or_last():
    offsets = np.zeros_like(TEMPS)
    offsets[0], offsets[-1] = -0.5, 0.3
    assert trim_error_c(TEMPS, IDEAL + 1.8e-3 * offsets) == pytest.approx((-0.5, -40.0), rel=1e-9)
    offsets[0], offsets[-1] = 0.3, -0.5
    assert trim_error_c(TEMPS, IDEAL + 1.8e-3 * offsets) == pytest.approx((-0.5, 125.0), rel=1e-9)


def test_trim_error_positive_worst_first_or_last():
    offsets = np.zeros_like(TEMPS)
    offsets[0], offsets[-1] = 0.5, -0.3
    assert trim_error_c(TEMPS, IDEAL + 1.8e-3 * offsets) == pytest.approx((0.5, -40.0), rel=1e-9)
    offsets[0], offsets[-1] = -0.3, 0.5
    assert trim_error_c(TEMPS, IDEAL + 1.8e-3 * offsets) == pytest.approx((0.5, 125.0), rel=1e-9)


def test_trim_error_uses_given_slope():
    # A 1 % high output reads 1 % of the absolute temperature high, worst at 125 C.
    error, temp = trim_error_c(TEMPS, 1.01 * IDEAL)
    assert (error, temp) == pytest.approx((0.01 * 398.15, 125.0), rel=1e-9)
    error, temp = trim_error_c(TEMPS, 1.01 * IDEAL, slope_v_per_k=1.818e-3)
    assert error == pytest.approx(0, abs=1e-9)


def test_trim_error_refuses_bad_input():
    with pytest.raises(ValueError):
        trim_error_c([], [])
    with pytest.raises(ValueError):
        trim_error_c(TEMPS, IDEAL[1:])
    with pytest.raises(ValueError):
        trim_error_c(TEMPS, np.where(TEMPS == 0, np.nan, IDEAL))
    with pytest.raises(ValueError):
        trim_error_c(TEMPS, IDEAL, slope_v_per_k=-1.8e-3)


# ERROR_AT_C
def test_error_at_known_offset_and_gain():
    # 0.9 mV high reads 0.5 C high at every temperature, a 1 % high gain 1 % of T.
    assert error_at_c(TEMPS, IDEAL + 0.9e-3, 125.0) == pytest.approx(0.5, rel=1e-9)
    assert error_at_c(TEMPS, 1.01 * IDEAL, -40.0) == pytest.approx(0.01 * 233.15, rel=1e-9)
    assert error_at_c(TEMPS, 1.01 * IDEAL, 125.0) == pytest.approx(0.01 * 398.15, rel=1e-9)


def test_error_at_ideal_trim_removes_gain_only():
    assert error_at_c(TEMPS, 1.02 * IDEAL, 125.0, ideal_trim_c=25.0) == pytest.approx(0, abs=1e-9)
    # An offset survives the gain trim with the sign of (1 - T / T_trim).
    error = error_at_c(TEMPS, IDEAL + 0.9e-3, 125.0, ideal_trim_c=25.0)
    gain = 1.8e-3 * 298.15 / (1.8e-3 * 298.15 + 0.9e-3)
    assert error == pytest.approx(0.5 * gain * (1 - 398.15 / 298.15), rel=1e-9)
    assert error < 0
    assert error_at_c(TEMPS, IDEAL + 0.9e-3, -40.0, ideal_trim_c=25.0) > 0


def test_error_at_refuses_bad_input():
    with pytest.raises(ValueError):
        error_at_c(TEMPS, IDEAL, 130.0)
    with pytest.raises(ValueError):
        error_at_c(TEMPS, IDEAL[1:], 27.0)
    with pytest.raises(ValueError):
        error_at_c(TEMPS, -IDEAL, 27.0, ideal_trim_c=25.0)
    with pytest.raises(ValueError):
        error_at_c(TEMPS, IDEAL, 27.0, slope_v_per_k=0)
    with pytest.raises(ValueError):
        error_at_c(TEMPS, IDEAL, None)


# VALUE_AT AND SETTLE_ERROR
TIMES = np.array([0.0, 1.0, 2.0, 4.0])
RAMP = np.array([0.0, 2.0, 4.0, 8.0])


def test_value_at_interpolates():
    assert value_at(TIMES, RAMP, 3.0) == pytest.approx(6.0)
    assert value_at(TIMES, RAMP, 0.0) == 0.0
    assert value_at(TIMES, RAMP, 4.0) == 8.0


def test_value_at_refuses_outside_record():
    with pytest.raises(ValueError, match="outside"):
        value_at(TIMES, RAMP, 4.5)
    with pytest.raises(ValueError, match="outside"):
        value_at(TIMES, RAMP, -0.1)


def test_value_at_refuses_bad_record():
    with pytest.raises(ValueError, match="rise"):
        value_at([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(ValueError, match="rise"):
        value_at([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(ValueError):
        value_at([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        value_at([], [], 0.0)
    with pytest.raises(ValueError):
        value_at(TIMES, RAMP, math.nan)


def test_settle_error_is_magnitude():
    assert settle_error(TIMES, RAMP, 3.0, 6.5) == pytest.approx(0.5)
    assert settle_error(TIMES, RAMP, 3.0, 5.5) == pytest.approx(0.5)


# SETTLE_TIME
TAU = 2e-6
STEP_TIMES = np.linspace(0, 40e-6, 40001)
DELAY = 5e-6


def exponential(final, initial):
    late = np.clip(STEP_TIMES - DELAY, 0, None)
    return final + (initial - final) * np.exp(-late / TAU)


def test_settle_time_rising_exponential():
    # 1 % of the step is left after tau * ln(100).
    values = exponential(1.0, 0.0)
    assert settle_time(STEP_TIMES, values, DELAY, 1.0) == pytest.approx(TAU * math.log(100), rel=1e-4)
    assert settle_time(STEP_TIMES, values, 0.0, 1.0) == pytest.approx(DELAY + TAU * math.log(100), rel=1e-4)


def test_settle_time_falling_exponential():
    # From 3 down to 1 the band of 0.01 is reached after tau * ln(200).
    values = exponential(1.0, 3.0)
    assert settle_time(STEP_TIMES, values, DELAY, 1.0) == pytest.approx(TAU * math.log(200), rel=1e-4)


def test_settle_time_negative_final():
    values = exponential(-1.0, 0.0)
    assert settle_time(STEP_TIMES, values, DELAY, -1.0) == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_settle_time_tolerance_scales():
    values = exponential(1.0, 0.0)
    assert settle_time(STEP_TIMES, values, DELAY, 1.0, tolerance=0.001) == pytest.approx(
        TAU * math.log(1000), rel=1e-4
    )


def test_settle_time_counts_late_excursion():
    # Inside the band early, out again at 30 us, back in at 31 us.
    values = exponential(1.0, 0.0)
    values[(STEP_TIMES >= 30e-6) & (STEP_TIMES < 31e-6)] = 1.05
    assert settle_time(STEP_TIMES, values, DELAY, 1.0) == pytest.approx(31e-6 - DELAY, abs=2e-9)


def test_settle_time_zero_when_settled_at_start():
    values = exponential(1.0, 0.0)
    assert settle_time(STEP_TIMES, values, 30e-6, 1.0) == 0.0


def test_settle_time_refuses_unsettled_record():
    values = exponential(1.0, 0.0)
    values[-1] = 1.02
    with pytest.raises(ValueError, match="does not settle"):
        settle_time(STEP_TIMES, values, DELAY, 1.0)
    with pytest.raises(ValueError, match="does not settle"):
        settle_time(STEP_TIMES, exponential(1.0, 0.0), DELAY, 2.0)


def test_settle_time_refuses_bad_input():
    values = exponential(1.0, 0.0)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES, values, 50e-6, 1.0)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES, values, DELAY, 0.0)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES, values, DELAY, 1.0, tolerance=0)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES[::-1], values, DELAY, 1.0)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES, values[:-1], DELAY, 1.0)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES, np.where(STEP_TIMES > 20e-6, np.nan, values), DELAY, 1.0)


def test_settle_time_ends_at_given_end():
    # A second step at 30 us leaves the band, but the first step's record ends there.
    values = exponential(1.0, 0.0)
    values[STEP_TIMES >= 30e-6] = 2.0
    assert settle_time(STEP_TIMES, values, DELAY, 1.0, end=30e-6 - 1e-9) == pytest.approx(TAU * math.log(100), rel=1e-4)
    with pytest.raises(ValueError, match="does not settle"):
        settle_time(STEP_TIMES, values, DELAY, 1.0)


def test_settle_time_refuses_bad_end():
    values = exponential(1.0, 0.0)
    with pytest.raises(ValueError, match="follow"):
        settle_time(STEP_TIMES, values, DELAY, 1.0, end=DELAY)
    with pytest.raises(ValueError, match="outside"):
        settle_time(STEP_TIMES, values, DELAY, 1.0, end=50e-6)
    with pytest.raises(ValueError):
        settle_time(STEP_TIMES, values, DELAY, 1.0, end=math.nan)


# EXCURSIONS
RING_TIMES = np.linspace(0, 20e-6, 20001)


def bumps(first, second):
    # Two narrow bumps, at 3 us and at 9 us, whose overlap is below 1e-60 of either.
    return (0.54 + first * np.exp(-(((RING_TIMES - 3e-6) / 0.5e-6) ** 2))
            + second * np.exp(-(((RING_TIMES - 9e-6) / 0.5e-6) ** 2)))


def test_excursions_of_unequal_peaks_in_both_orders():
    assert excursions(RING_TIMES, bumps(2.5e-3, -4.8e-3), 0.0, 20e-6, 0.54) == pytest.approx((2.5e-3, 4.8e-3), rel=1e-9)
    assert excursions(RING_TIMES, bumps(-4.8e-3, 2.5e-3), 0.0, 20e-6, 0.54) == pytest.approx((2.5e-3, 4.8e-3), rel=1e-9)
    assert excursions(RING_TIMES, bumps(4.8e-3, -2.5e-3), 0.0, 20e-6, 0.54) == pytest.approx((4.8e-3, 2.5e-3), rel=1e-9)


def test_excursions_window_and_one_side():
    # From 6 us on the first bump is behind, so nothing lies above.
    assert excursions(RING_TIMES, bumps(2.5e-3, -4.8e-3), 6e-6, 20e-6, 0.54) == pytest.approx((0.0, 4.8e-3), rel=1e-9)
    assert excursions(RING_TIMES, bumps(2.5e-3, -4.8e-3), 0.0, 6e-6, 0.54) == pytest.approx((2.5e-3, 0.0), abs=1e-12)


def test_excursions_refuse_bad_input():
    values = bumps(2.5e-3, -4.8e-3)
    with pytest.raises(ValueError, match="follow"):
        excursions(RING_TIMES, values, 10e-6, 5e-6, 0.54)
    with pytest.raises(ValueError, match="outside"):
        excursions(RING_TIMES, values, 0.0, 30e-6, 0.54)
    with pytest.raises(ValueError):
        excursions(RING_TIMES, values[:-1], 0.0, 20e-6, 0.54)
    with pytest.raises(ValueError):
        excursions(RING_TIMES, np.where(RING_TIMES > 1e-6, np.nan, values), 0.0, 20e-6, 0.54)
    with pytest.raises(ValueError):
        excursions(RING_TIMES, values, 0.0, 20e-6, None)


# AVERAGED NOISE
SPACING = 2.2e-6


def white(density, periods=2000, points=4001):
    frequencies = np.linspace(1.0, periods / SPACING, points)
    return frequencies, np.full(points, density)


def test_white_noise_averages_as_root_count():
    # 1 uV/sqrt(Hz) up to 2000 / T is 30.15 mV rms, and the mean of N keeps 1/sqrt(N) of it.
    frequencies, density = white(1e-6)
    single = 1e-6 * math.sqrt(frequencies[-1] - frequencies[0])
    assert averaged_noise(frequencies, density, 1, SPACING) == pytest.approx(single, rel=1e-6)
    for count in (4, 16, 64):
        assert averaged_noise(frequencies, density, count, SPACING) == pytest.approx(single / math.sqrt(count), rel=2e-3)


def test_slow_noise_does_not_average():
    # Noise far below 1 / (N T) is common to every reading, so the mean keeps all of it.
    frequencies = np.logspace(0, 2, 41)
    density = np.full(41, 1e-6)
    single = 1e-6 * math.sqrt(99.0)
    assert averaged_noise(frequencies, density, 16, SPACING) == pytest.approx(single, rel=1e-4)


def test_noise_at_the_reading_rate_aliases_and_between_lobes_cancels():
    # A narrow band at 1 / T reaches the mean whole, while one at 1 / (2 T) cancels in an even count.
    band = np.linspace(-100.0, 100.0, 201)
    density = np.full(201, 1e-6)
    alias = averaged_noise(1 / SPACING + band, density, 16, SPACING)
    half = averaged_noise(0.5 / SPACING + band, density, 16, SPACING)
    assert alias == pytest.approx(1e-6 * math.sqrt(200.0), rel=1e-3)
    assert half < 0.01 * alias


def test_mean_weight_values():
    frequencies = np.array([0.0, 0.25 / SPACING, 1 / SPACING, 3 / SPACING])
    assert mean_weight(frequencies, 16, SPACING) == pytest.approx([1.0, 0.0, 1.0, 1.0], abs=1e-12)
    assert mean_weight([0.5 / (3 * SPACING)], 3, SPACING) == pytest.approx([(1 / (3 * math.sin(math.pi / 6))) ** 2])


@pytest.mark.parametrize(
    "frequencies, density",
    [
        ([], []),
        ([1.0], [1e-6]),
        ([1.0, 2.0, 3.0], [1e-6, 1e-6]),
        ([1.0, 3.0, 2.0], [1e-6, 1e-6, 1e-6]),
        ([0.0, 1.0, 2.0], [1e-6, 1e-6, 1e-6]),
        ([1.0, 2.0, 3.0], [1e-6, math.nan, 1e-6]),
        ([1.0, 2.0, 3.0], [1e-6, -1e-6, 1e-6]),
        ([1.0, 2.0, 3.0], [1e-6, 0.0, 1e-6]),
        (["1", "x", "3"], [1e-6, 1e-6, 1e-6]),
    ],
)
def test_averaged_noise_refuses_garbled_spectrum(frequencies, density):
    with pytest.raises(ValueError):
        averaged_noise(frequencies, density, 16, SPACING)


@pytest.mark.parametrize("count, spacing", [(0, SPACING), (16.0, SPACING), (True, SPACING), (16, 0.0), (16, None)])
def test_averaged_noise_refuses_bad_pattern(count, spacing):
    frequencies, density = white(1e-6)
    with pytest.raises(ValueError):
        averaged_noise(frequencies, density, count, spacing)


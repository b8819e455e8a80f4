import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sietempmonitor.model import (
    FIGURES,
    T0_K,
    Parameters,
    fit_temperature,
    follower_offset,
    from_figures,
    max_error,
    step_from_codes,
    to_figures,
    vout,
)

ROOT = Path(__file__).parent.parent
TEMPS = np.arange(-40.0, 125.1, 5.0)
PART = Parameters(v0=0.534, slope=1.786e-3, curvature=-4.7e-8, step=0.004, offset=4.9e-5)


def at_tap(params, temps_c):
    delta = np.asarray(temps_c) + 273.15 - T0_K
    return params.v0 + params.slope * delta + params.curvature * delta**2


# TEMPERATURE FIT
def test_fit_recovers_known_quadratic():
    v0, slope, curvature = fit_temperature(TEMPS, at_tap(PART, TEMPS))
    assert v0 == pytest.approx(PART.v0, abs=1e-9)
    assert slope == pytest.approx(PART.slope, rel=1e-6)
    assert curvature == pytest.approx(PART.curvature, rel=1e-5)


def test_fit_is_about_t0_in_kelvin():
    # A line through 0 V at 0 K has its value at 27 C as v0.
    v0, slope, curvature = fit_temperature(TEMPS, 1.8e-3 * (TEMPS + 273.15))
    assert v0 == pytest.approx(1.8e-3 * T0_K, abs=1e-9)
    assert slope == pytest.approx(1.8e-3, rel=1e-9)
    assert curvature == pytest.approx(0.0, abs=1e-12)


def test_fit_keeps_signs():
    falling = Parameters(v0=0.6, slope=-2e-3, curvature=5e-8, step=0.004, offset=0.0)
    _, slope, curvature = fit_temperature(TEMPS, at_tap(falling, TEMPS))
    assert slope == pytest.approx(-2e-3, rel=1e-6)
    assert curvature == pytest.approx(5e-8, rel=1e-5)


def test_fit_least_squares_through_noise():
    wobble = 1e-5 * np.where(np.arange(TEMPS.size) % 2, 1.0, -1.0)
    v0, slope, _ = fit_temperature(TEMPS, at_tap(PART, TEMPS) + wobble)
    assert v0 == pytest.approx(PART.v0, abs=2e-6)
    assert slope == pytest.approx(PART.slope, rel=1e-3)


def test_fit_refuses_two_temperatures():
    with pytest.raises(ValueError, match="at least 3"):
        fit_temperature([25.0, 30.0], [0.53, 0.54])
    with pytest.raises(ValueError, match="distinct"):
        fit_temperature([25.0, 25.0, 30.0], [0.53, 0.53, 0.54])


def test_fit_refuses_garbled_input():
    volts = at_tap(PART, TEMPS)
    volts[5] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit_temperature(TEMPS, volts)
    with pytest.raises(ValueError, match="points"):
        fit_temperature(TEMPS, at_tap(PART, TEMPS)[:-1])
    with pytest.raises(ValueError):
        fit_temperature(TEMPS, ["0.5"] * (TEMPS.size - 1) + ["volts"])


# TRIM STEP
def readings(step, codes=(0, 16, 31), at16=0.534):
    return {code: at16 * (1.0 + step * (code - 16)) for code in codes}


def test_step_recovered():
    assert step_from_codes(readings(0.004)) == pytest.approx(0.004, rel=1e-9)


def test_step_keeps_sign():
    assert step_from_codes(readings(-0.004)) == pytest.approx(-0.004, rel=1e-9)


def test_step_from_one_side():
    assert step_from_codes(readings(0.004, codes=(16, 31))) == pytest.approx(0.004, rel=1e-9)
    assert step_from_codes(readings(0.004, codes=(0, 16))) == pytest.approx(0.004, rel=1e-9)


def test_step_least_squares_through_code_16():
    # Code 0 reads one step low and code 31 reads on the law.
    values = readings(0.004)
    values[0] = 0.534 * (1.0 - 0.004 * 17)
    expected = (16 * 17 * 0.004 + 15 * 15 * 0.004) / (16**2 + 15**2)
    assert step_from_codes(values) == pytest.approx(expected, rel=1e-9)


def test_step_refuses_missing_code_16():
    with pytest.raises(ValueError, match="no reading at code 16"):
        step_from_codes(readings(0.004, codes=(0, 31)))


def test_step_refuses_code_16_alone():
    with pytest.raises(ValueError, match="other than 16"):
        step_from_codes(readings(0.004, codes=(16,)))


def test_step_refuses_garbled_readings():
    values = readings(0.004)
    values[31] = "0.56 V"
    with pytest.raises(ValueError, match="must be a number"):
        step_from_codes(values)
    values[31] = math.nan
    with pytest.raises(ValueError, match="finite"):
        step_from_codes(values)
    values[31] = None
    with pytest.raises(ValueError, match="must be a number"):
        step_from_codes(values)


def test_step_refuses_bad_codes_and_readings():
    with pytest.raises(ValueError, match="outside"):
        step_from_codes({16: 0.534, 32: 0.6})
    with pytest.raises(ValueError, match="integer"):
        step_from_codes({16: 0.534, 31.0: 0.56})
    with pytest.raises(ValueError, match="not positive"):
        step_from_codes({16: 0.534, 0: -0.5})
    with pytest.raises(ValueError, match="map codes"):
        step_from_codes([0.5, 0.534, 0.56])


# FOLLOWER OFFSET
def test_offset_constant():
    vin = at_tap(PART, TEMPS)
    assert follower_offset(TEMPS, vin, vin + 5e-5) == pytest.approx(5e-5, abs=1e-12)


def test_offset_sign():
    vin = at_tap(PART, TEMPS)
    assert follower_offset(TEMPS, vin, vin - 5e-5) == pytest.approx(-5e-5, abs=1e-12)


def test_offset_of_linear_drift_is_its_middle():
    vin = at_tap(PART, TEMPS)
    drift = 6.7e-5 - 2e-7 * (TEMPS + 40.0)
    assert follower_offset(TEMPS, vin, vin + drift) == pytest.approx(6.7e-5 - 2e-7 * 82.5, abs=1e-12)


def test_offset_refuses_missing_or_garbled():
    vin = at_tap(PART, TEMPS)
    with pytest.raises(ValueError, match="points"):
        follower_offset(TEMPS, vin, vin[:-2])
    with pytest.raises(ValueError, match="points"):
        follower_offset([], [], [])
    broken = vin.copy()
    broken[0] = math.inf
    with pytest.raises(ValueError, match="non-finite"):
        follower_offset(TEMPS, vin, broken)


# MODEL AGAINST TRANSISTORS
def test_max_error_picks_largest_magnitude_either_order():
    temps = [-40.0, 42.5, 125.0]
    reference = np.array([0.42, 0.57, 0.71])
    low_first = reference + np.array([3e-4, 0.0, -4e-4])
    assert max_error(temps, low_first, reference) == pytest.approx((4e-4, 125.0))
    high_first = reference + np.array([-4e-4, 0.0, 3e-4])
    assert max_error(temps, high_first, reference) == pytest.approx((4e-4, -40.0))


def test_max_error_sign_of_difference_does_not_matter():
    temps = [-40.0, 125.0]
    assert max_error(temps, [0.5, 0.6], [0.5002, 0.6]) == pytest.approx((2e-4, -40.0))
    assert max_error(temps, [0.5002, 0.6], [0.5, 0.6]) == pytest.approx((2e-4, -40.0))


def test_max_error_refuses_missing_or_garbled():
    with pytest.raises(ValueError, match="points"):
        max_error([], [], [])
    with pytest.raises(ValueError, match="points"):
        max_error([-40.0, 125.0], [0.42, 0.71], [0.42])
    with pytest.raises(ValueError, match="non-finite"):
        max_error([-40.0, 125.0], [0.42, math.nan], [0.42, 0.71])


# EXTRACTION ROUND TRIP
def test_vout_fitted_back_to_its_parameters():
    at16 = vout(PART, TEMPS + 273.15) - PART.offset
    v0, slope, curvature = fit_temperature(TEMPS, at16)
    step = step_from_codes({code: float(vout(PART, T0_K, code) - PART.offset) for code in (0, 16, 31)})
    assert (v0, slope, curvature, step) == pytest.approx((PART.v0, PART.slope, PART.curvature, PART.step), rel=1e-5)


def test_figures_round_trip():
    figures = to_figures(PART)
    assert set(figures) == {name for name, _ in FIGURES.values()}
    assert figures["slope_mv_per_k"] == pytest.approx(1.786)
    assert figures["curvature_nv_per_k2"] == pytest.approx(-47.0)
    assert figures["step_pct"] == pytest.approx(0.4)
    back = from_figures(figures)
    for name in vars(PART):
        assert getattr(back, name) == pytest.approx(getattr(PART, name), rel=1e-12)


def test_figures_refuse_missing_or_garbled():
    figures = to_figures(PART)
    del figures["offset_mv"]
    with pytest.raises(ValueError, match="offset_mv is missing"):
        from_figures(figures)
    figures = to_figures(PART)
    figures["step_pct"] = "0.4%"
    with pytest.raises(ValueError, match="not a number"):
        from_figures(figures)


# VERILOG-A MODEL
# The model is compiled and simulated here, so that a missing compiler or simulator fails.
DECK = """* model against its equations
.param vdd=1.8 code=16 enable=1
.param bit4={{floor(code/16) - 2*floor(code/32)}}
.param bit3={{floor(code/8) - 2*floor(code/16)}}
.param bit2={{floor(code/4) - 2*floor(code/8)}}
.param bit1={{floor(code/2) - 2*floor(code/4)}}
.param bit0={{code - 2*floor(code/2)}}
vsupply vdd 0 {{vdd}}
vtrim4 pin4 0 {{vdd*bit4}}
vtrim3 pin3 0 {{vdd*bit3}}
vtrim2 pin2 0 {{vdd*bit2}}
vtrim1 pin1 0 {{vdd*bit1}}
vtrim0 pin0 0 {{vdd*bit0}}
rtrim4 pin4 trim4 1k
rtrim3 pin3 trim3 1k
rtrim2 pin2 trim2 1k
rtrim1 pin1 trim1 1k
rtrim0 pin0 trim0 1k
venable en 0 {{vdd*enable}}
.model part sietempmonitor v0={v0!r} slope={slope!r} curvature={curvature!r} step={step!r} offset={offset!r}
ndut vdd 0 vout en trim4 trim3 trim2 trim1 trim0 part
.control
pre_osdi {osdi}
set numdgt=12
dc temp -40 125 55
print v(vout)
foreach code 0 1 2 4 8 16 31
  alterparam code=$code
  reset
  op
  echo "code $code vout $&v(vout)"
end
alterparam code=31
alterparam enable=0
reset
op
echo "powered down vout $&v(vout)"
.endc
.end
"""


def test_verilog_a_follows_its_equations(tmp_path):
    osdi = tmp_path / "sietempmonitor.osdi"
    subprocess.run(["openvaf", str(ROOT / "veriloga" / "sietempmonitor.va"), "-o", str(osdi)], check=True)
    deck = tmp_path / "model.sp"
    deck.write_text(DECK.format(osdi=osdi, **vars(PART)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert "error" not in (result.stdout + result.stderr).lower()

    swept = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", result.stdout, re.MULTILINE)
    assert len(swept) == 4
    temps, values = np.array(swept, dtype=float).T
    assert temps.tolist() == [-40.0, 15.0, 70.0, 125.0]
    assert values == pytest.approx(vout(PART, temps + 273.15), abs=1e-9)

    coded = dict(re.findall(r"^code (\d+) vout (\S+)$", result.stdout, re.MULTILINE))
    assert sorted(int(code) for code in coded) == [0, 1, 2, 4, 8, 16, 31]
    for code, value in coded.items():
        assert float(value) == pytest.approx(float(vout(PART, T0_K, int(code))), abs=1e-9)

    powered_down = re.findall(r"^powered down vout (\S+)$", result.stdout, re.MULTILINE)
    assert len(powered_down) == 1
    assert float(powered_down[0]) == pytest.approx(0.0, abs=1e-9)

import math
from dataclasses import replace

import numpy as np
import pytest

from sietempmonitor.model import Parameters, to_figures
from sietempmonitor.population import (
    MINIMUM_PARTS,
    PopulationError,
    draw,
    predict,
    read_samples,
    spread,
    trim_part,
)

SLOPE = 1.8e-3
TARGET = SLOPE * 300.15  # vout of an exact part at 27 C
NOMINAL = Parameters(v0=TARGET, slope=SLOPE, curvature=0.0, step=0.004, offset=0.0)

# Twenty values of mean 0 and sample sigma exactly 1 (ddof = 1).
UNIT = np.array([1.0, -1.0] * 10) * math.sqrt(19 / 20)


def normal(z):
    return 0.5 * (1.0 + math.erf(z / math.sqrt(2.0)))


def log_text(params, extra=""):
    return "".join(f"{name} = {float(value)!r}\n" for name, value in to_figures(params).items()) + "i_core_ua = 2.2\n" + extra


def write_samples(bench, corner, parts, setting="_compare_0", first=30001):
    for index, params in enumerate(parts):
        folder = bench / f"{corner}{setting}_sample_{first + index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(params))


def bench_with(tmp_path, parts, corner="tt"):
    bench = tmp_path / "spec" / "model"
    write_samples(bench, corner, parts)
    return bench


# KNOWN ANSWERS
# An exact part reads 540.27 mV at 27 C and keeps code 16. Its error is then
# curvature * d^2 / 1.8 mV/K + (slope / 1.8 mV/K - 1) * d, with d = -67 K at -40 C and +98 K at 125 C.
def test_curvature_alone_at_the_hot_end():
    code, error = trim_part(replace(NOMINAL, curvature=1e-4 * SLOPE))
    assert code == 16
    assert error == pytest.approx(1e-4 * 98**2, abs=1e-6)  # +0.9604 C


@pytest.mark.parametrize(
    "curvature, slope_error, worst",
    [
        (1e-4, -0.0098, 1e-4 * 67**2 + 0.0098 * 67),  # +1.1055 C at -40 C against 0 at 125 C
        (1e-4, +0.0098, 1e-4 * 98**2 + 0.0098 * 98),  # +1.9208 C at 125 C against -0.2077 at -40 C
        (-1e-4, +0.0098, -(1e-4 * 67**2 + 0.0098 * 67)),  # -1.1055 C at -40 C against 0 at 125 C
        (-1e-4, -0.0098, -(1e-4 * 98**2 + 0.0098 * 98)),  # -1.9208 C at 125 C against +0.2077 at -40 C
    ],
)
def test_worst_end_in_both_orders_with_its_sign(curvature, slope_error, worst):
    params = replace(NOMINAL, curvature=curvature * SLOPE, slope=SLOPE * (1 + slope_error))
    assert trim_part(params)[1] == pytest.approx(worst, abs=1e-6)


def test_pure_gain_error_trims_out():
    gain = 1 + 0.004 * (20 - 16)
    params = replace(NOMINAL, v0=TARGET / gain, slope=SLOPE / gain)
    code, error = trim_part(params)
    assert code == 20
    assert error == pytest.approx(0.0, abs=1e-9)


def test_offset_is_not_trimmed_by_the_gain():
    # 550.27 mV at 27 C wants code 11.46, so code 11 at gain 0.98. The error is then
    # (0.98 - 1) * T + 10 mV / 1.8 mV/K, +0.893 C at -40 C and -2.407 C at 125 C.
    code, error = trim_part(replace(NOMINAL, offset=0.010))
    assert code == 11
    assert error == pytest.approx(-0.02 * 398.15 + 0.010 / SLOPE, abs=1e-6)


def test_identical_samples_give_identical_parts(tmp_path):
    bench = bench_with(tmp_path, [replace(NOMINAL, curvature=1e-4 * SLOPE)] * 20)
    prediction = predict(bench, "tt", 20)
    assert prediction.samples == 20
    assert prediction.parts == MINIMUM_PARTS
    assert prediction.failed == 0
    assert prediction.low == pytest.approx(0.9604, abs=1e-6)
    assert prediction.high == pytest.approx(0.9604, abs=1e-6)
    assert prediction.within(2.5) == 1.0


def test_slope_spread_gives_a_known_normal(tmp_path):
    # Each part keeps code 16, and its error is 98 K times its slope error, so slopes of
    # sigma 1.8 mV/K / 98 about a mean 0.5 / 98 high give errors of mean +0.5 C and sigma 1 C.
    parts = [replace(NOMINAL, slope=SLOPE * (1 + (0.5 + z) / 98)) for z in UNIT]
    prediction = predict(bench_with(tmp_path, parts), "tt", 20)
    assert prediction.failed == 0
    assert prediction.mean == pytest.approx(0.5, abs=0.04)
    assert prediction.sigma == pytest.approx(1.0, abs=0.03)
    assert prediction.high == pytest.approx(3.5, abs=0.1)
    assert prediction.low == pytest.approx(-2.5, abs=0.1)
    assert prediction.within(2.5) == pytest.approx(normal(2.0) - normal(-3.0), abs=0.006)  # 0.9759
    assert prediction.within(4.0) == pytest.approx(normal(3.5) - normal(-4.5), abs=0.001)  # 0.9998


def test_failed_trims_are_counted_and_fail_the_yield(tmp_path):
    # A pure gain error u needs a code outside 0 to 31 below u = 1/1.062 - 1 or above
    # 1/0.934 - 1. The rest trim to within half a step of gain, at most 0.002 * (1 + u) * 398.15 K,
    # which is under 0.86 C.
    parts = [replace(NOMINAL, v0=TARGET * (1 + 0.03 * z), slope=SLOPE * (1 + 0.03 * z)) for z in UNIT]
    prediction = predict(bench_with(tmp_path, parts), "tt", 20)
    expected = normal((1 / 1.062 - 1) / 0.03) + 1 - normal((1 / 0.934 - 1) / 0.03)  # 0.035
    assert prediction.failed / prediction.parts == pytest.approx(expected, abs=0.006)
    assert len(prediction.errors) == prediction.parts - prediction.failed
    assert np.max(np.abs(prediction.errors)) < 0.86
    assert prediction.within(2.5) == 1 - prediction.failed / prediction.parts
    assert prediction.within(4.0) == prediction.within(2.5)


def test_every_trim_failed(tmp_path):
    parts = [replace(NOMINAL, v0=TARGET / 1.10 * (1 + 1e-4 * z)) for z in UNIT]
    with pytest.raises(PopulationError, match="trims failed"):
        predict(bench_with(tmp_path, parts), "tt", 20)


# SPREAD AND DRAW
def test_spread_of_two_samples():
    first = replace(NOMINAL, offset=0.001)
    second = replace(NOMINAL, offset=0.003, slope=SLOPE * 1.01)
    mean, covariance = spread([first, second])
    assert mean[4] == pytest.approx(0.002)
    assert covariance[4, 4] == pytest.approx(2e-6)  # (0.001^2 + 0.001^2) / (2 - 1)
    assert covariance[1, 4] == pytest.approx(0.001 * SLOPE * 0.01)
    assert covariance[0, 0] == 0.0


def test_draw_is_fixed_by_its_seed():
    mean = np.array([TARGET, SLOPE, 0.0, 0.004, 0.0])
    covariance = np.diag([1e-6, 1e-10, 1e-18, 0.0, 1e-8])
    first = draw(mean, covariance, seed=7)
    assert np.array_equal(first, draw(mean, covariance, seed=7))
    assert not np.array_equal(first, draw(mean, covariance, seed=8))
    assert np.all(first[:, 3] == 0.004)
    assert np.std(first[:, 2]) == pytest.approx(1e-9, rel=0.03)


def test_too_small_a_population():
    with pytest.raises(PopulationError, match="at least 10000 parts"):
        draw(np.zeros(5), np.zeros((5, 5)), parts=MINIMUM_PARTS - 1)


# SAMPLE FOLDERS
def test_only_the_named_corner_is_read(tmp_path):
    bench = tmp_path / "spec" / "model"
    write_samples(bench, "tt", [replace(NOMINAL, curvature=1e-4 * SLOPE)] * 3)
    write_samples(bench, "ff_hot", [replace(NOMINAL, curvature=-1e-4 * SLOPE)] * 4)
    assert [sample.curvature for sample in read_samples(bench, "tt", 3)] == pytest.approx([1e-4 * SLOPE] * 3)
    assert [sample.curvature for sample in read_samples(bench, "ff_hot", 3)] == pytest.approx([-1e-4 * SLOPE] * 4)


def test_folders_without_a_setting(tmp_path):
    bench = tmp_path / "spec" / "model"
    write_samples(bench, "ss_cold", [NOMINAL] * 2, setting="")
    assert len(read_samples(bench, "ss_cold", 2)) == 2


def test_missing_bench_folder(tmp_path):
    with pytest.raises(PopulationError, match="no such folder"):
        read_samples(tmp_path / "spec" / "model", "tt", 2)


def test_no_sample_of_the_corner(tmp_path):
    bench = bench_with(tmp_path, [NOMINAL] * 3, corner="ff_hot")
    with pytest.raises(PopulationError, match="no sample folders of tt"):
        read_samples(bench, "tt", 2)


def test_too_few_samples(tmp_path):
    bench = bench_with(tmp_path, [NOMINAL] * 19)
    with pytest.raises(PopulationError, match="19 samples of tt, fewer than 20"):
        read_samples(bench, "tt", 20)


def test_samples_of_two_runs(tmp_path):
    bench = tmp_path / "spec" / "model"
    write_samples(bench, "tt", [NOMINAL] * 2)
    write_samples(bench, "tt", [NOMINAL] * 2, setting="", first=30003)
    with pytest.raises(PopulationError, match="more than one run"):
        read_samples(bench, "tt", 2)


def test_folder_without_command_log(tmp_path):
    bench = bench_with(tmp_path, [NOMINAL] * 3)
    (bench / "tt_compare_0_sample_30002" / "command.log").unlink()
    with pytest.raises(PopulationError, match="no such file"):
        read_samples(bench, "tt", 2)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("step_pct = 0.4", "step_pct = 0.4x"), "step_pct is not a number"),
        (lambda text: text.replace("step_pct = 0.4", "step_pct = nan"), "step_pct is not finite"),
        (lambda text: text.replace("step_pct = 0.4", "step_pct ="), "step_pct is not a number"),
        (lambda text: text.replace("step_pct = 0.4", "step_pct: 0.4"), "step_pct is missing"),
        (lambda text: text + "offset_mv = 0.0\n", "offset_mv is printed twice"),
    ],
)
def test_garbled_figure(tmp_path, edit, message):
    bench = bench_with(tmp_path, [NOMINAL] * 3)
    log = bench / "tt_compare_0_sample_30003" / "command.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(PopulationError, match=message):
        read_samples(bench, "tt", 2)

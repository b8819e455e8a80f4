import os
import re
from dataclasses import astuple, dataclass, fields

import numpy as np

from sietempmonitor import measure
from sietempmonitor.model import FIGURES, Parameters, from_figures, vout
from sietempmonitor.trim import KELVIN_OFFSET, NOMINAL_CODE, TrimError, trim_code

READ_TEMP_C = 27.0
SWEEP_C = np.arange(-40.0, 125.1, 5.0)  # the trim bench's dc temp -40 125 5
LIMITS_C = (4.0, 2.5)
MINIMUM_PARTS = 10000
SEED = 1

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NAMES = [FIGURES[field.name][0] for field in fields(Parameters)]


class PopulationError(ValueError):
    """Sample folders or a population from which no prediction can be made."""


@dataclass(frozen=True)
class Prediction:
    corner: str
    samples: int
    parts: int
    failed: int
    errors: np.ndarray  # signed error in C of every part that trimmed, at its worst temperature

    def within(self, limit_c):
        """Fraction of all parts drawn, failed trims included, whose error lies within the limit."""
        return int(np.count_nonzero(np.abs(self.errors) <= limit_c)) / self.parts

    @property
    def mean(self):
        return float(np.mean(self.errors))

    @property
    def sigma(self):
        return float(np.std(self.errors, ddof=1))

    @property
    def low(self):
        return self.mean - 3.0 * self.sigma

    @property
    def high(self):
        return self.mean + 3.0 * self.sigma


# SAMPLE FOLDERS
def read_figures(path):
    """The model's figures that a command.log prints as name = value, as text."""
    if not os.path.isfile(path):
        raise PopulationError(f"no such file: {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in NAMES:
                continue
            name, value = match.groups()
            if name in figures:
                raise PopulationError(f"{path}: figure {name} is printed twice")
            figures[name] = value
    return figures


def read_parameters(path):
    figures = read_figures(path)
    try:
        return from_figures(figures)
    except ValueError as error:
        raise PopulationError(f"{path}: {error}") from None


def sample_folders(bench_dir, corner):
    """Sample folders of one corner, in sample order.

    signoff sim names them CORNER_sample_N, or CORNER_AT_sample_N under --at. Folders of two
    different --at settings at one corner are refused, since they are two populations.
    """
    if not os.path.isdir(bench_dir):
        raise PopulationError(f"no such folder: {bench_dir}")
    pattern = re.compile(rf"^{re.escape(corner)}(_.+)?_sample_(\d+)$")
    found = {}
    for name in os.listdir(bench_dir):
        match = pattern.match(name)
        if match and os.path.isdir(os.path.join(bench_dir, name)):
            found.setdefault(match.group(1) or "", []).append((int(match.group(2)), name))
    if len(found) > 1:
        settings = ", ".join(repr(setting) for setting in sorted(found))
        raise PopulationError(f"{bench_dir}: samples of {corner} from more than one run ({settings})")
    if not found:
        raise PopulationError(f"{bench_dir}: no sample folders of {corner}")
    return [os.path.join(bench_dir, name) for _, name in sorted(next(iter(found.values())))]


def read_samples(bench_dir, corner, minimum):
    if isinstance(minimum, bool) or not isinstance(minimum, int) or minimum < 2:
        raise PopulationError(f"minimum must be an integer of at least 2, got {minimum!r}")
    folders = sample_folders(bench_dir, corner)
    if len(folders) < minimum:
        raise PopulationError(f"{bench_dir}: {len(folders)} samples of {corner}, fewer than {minimum}")
    return [read_parameters(os.path.join(folder, "command.log")) for folder in folders]


# POPULATION
def spread(samples):
    """Mean vector and covariance of (v0, slope, curvature, step, offset) over the samples."""
    table = np.array([astuple(sample) for sample in samples], dtype=float)
    if table.ndim != 2 or table.shape[0] < 2:
        raise PopulationError("the spread needs at least two samples")
    return table.mean(axis=0), np.cov(table, rowvar=False)


def draw(mean, covariance, parts=MINIMUM_PARTS, seed=SEED):
    """Parts drawn from the multivariate normal of the samples, as rows of parameters."""
    if isinstance(parts, bool) or not isinstance(parts, int) or parts < MINIMUM_PARTS:
        raise PopulationError(f"a population needs at least {MINIMUM_PARTS} parts, got {parts!r}")

    # The parameters differ by many decades in variance, so the draw is made on the
    # correlation matrix and scaled back. A parameter with no spread keeps its mean.
    deviation = np.sqrt(np.clip(np.diag(covariance), 0.0, None))
    scale = np.where(deviation > 0, deviation, 1.0)
    correlation = covariance / np.outer(scale, scale)
    rng = np.random.default_rng(seed)
    unit = rng.multivariate_normal(np.zeros(len(mean)), correlation, size=parts, method="eigh")
    return mean + unit * np.where(deviation > 0, deviation, 0.0)


def trim_part(params):
    """Trim code and signed error at the worst temperature, as the trim bench judges a sample."""
    reading = float(vout(params, READ_TEMP_C + KELVIN_OFFSET, NOMINAL_CODE))
    code = trim_code(reading, READ_TEMP_C, code=NOMINAL_CODE)
    volts = vout(params, SWEEP_C + KELVIN_OFFSET, code)
    error, _ = measure.trim_error_c(SWEEP_C, volts)
    return code, error


def judge(corner, samples, parts=MINIMUM_PARTS, seed=SEED):
    mean, covariance = spread(samples)
    errors = []
    failed = 0
    for row in draw(mean, covariance, parts, seed):
        try:
            _, error = trim_part(Parameters(*row))
        except TrimError:
            failed += 1
            continue
        errors.append(error)
    if len(errors) < 2:
        raise PopulationError(f"{corner}: {failed} of {parts} trims failed, which leaves no spread to judge")
    return Prediction(corner, len(samples), parts, failed, np.array(errors))


def predict(bench_dir, corner, minimum, parts=MINIMUM_PARTS, seed=SEED):
    return judge(corner, read_samples(bench_dir, corner, minimum), parts, seed)

import os
import sys

import numpy as np

from sietempmonitor import measure

SLOPE_V_PER_K = measure.TARGET_SLOPE_V_PER_K
BAND_V = 0.5 * SLOPE_V_PER_K
SUPPLY_RANGE_V = (1.62, 1.98)
STEP_V = 0.1

# A step that missed its size or left the supply range by more than this would test something else.
STEP_TOLERANCE_V = 1e-3


def edges(time, supply, start, stepped):
    """Times at which the supply crosses halfway to the stepped level and halfway back."""
    middle = 0.5 * (start + stepped)
    beyond = (supply - middle) * np.sign(stepped - start) > 0
    crossings = np.flatnonzero(beyond[1:] != beyond[:-1]) + 1
    if crossings.size != 2:
        raise SystemExit(f"the supply crosses {middle:.3f} V {crossings.size} times, not twice")
    return time[crossings[0]], time[crossings[1]]


def check_supply(start, stepped):
    if abs(abs(stepped - start) - STEP_V) > STEP_TOLERANCE_V:
        raise SystemExit(f"the supply steps by {(stepped - start) * 1e3:.1f} mV, not {STEP_V * 1e3:.0f} mV")
    for level in (start, stepped):
        if not SUPPLY_RANGE_V[0] - STEP_TOLERANCE_V <= level <= SUPPLY_RANGE_V[1] + STEP_TOLERANCE_V:
            raise SystemExit(f"the supply reaches {level:.3f} V, outside {SUPPLY_RANGE_V[0]} to {SUPPLY_RANGE_V[1]} V")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    _, (stepped_held, stepped_sample) = measure.read_table(os.path.join(directory, "step_op_stepped.dat"), 2)
    _, (start_held, start_sample) = measure.read_table(os.path.join(directory, "step_op_start.dat"), 2)
    time, (supply, held, sample) = measure.read_table(os.path.join(directory, "step.dat"), 3)

    start = supply[0]
    stepped = supply[np.argmax(np.abs(supply - start))]
    check_supply(start, stepped)
    if np.min(sample) < 0.5 * start or min(stepped_sample[0], start_sample[0]) < 0.5 * start:
        raise SystemExit("the sampling switch opens during the run")

    away, back = edges(time, supply, start, stepped)
    direction = "up" if stepped > start else "down"
    returning = "down" if stepped > start else "up"
    recoveries = []
    for name, edge, end, final in ((direction, away, back, stepped_held[0]), (returning, back, time[-1], start_held[0])):
        recovery = measure.settle_time(time, held, edge, final, tolerance=BAND_V / abs(final), end=end)
        above, below = measure.excursions(time, held, edge, end, final)
        recoveries.append(recovery)
        print(f"{name}_recovery_us = {recovery * 1e6:.3f}")
        print(f"{name}_above_mv = {above * 1e3:.3f}")
        print(f"{name}_below_mv = {below * 1e3:.3f}")
    print(f"recovery_us = {max(recoveries) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())

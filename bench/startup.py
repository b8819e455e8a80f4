import os
import sys

import numpy as np

from sietempmonitor import measure

SLOPE_V_PER_K = 1.8e-3
SUPPLY_MIN_V = 1.62
AFTER_SUPPLY_S = 50e-6
AVERAGE_S = 20e-6

# The transient must end at the live operating point, or a core that never started would pass.
END_ERROR_C = 0.1
END_ERROR_FRACTION = 0.01


def supply_up(time, supply):
    """First time at which the supply reaches SUPPLY_MIN_V."""
    reached = np.nonzero(supply >= SUPPLY_MIN_V)[0]
    if reached.size == 0:
        raise SystemExit(f"the supply never reached {SUPPLY_MIN_V} V")
    return time[reached[0]]


def end_error_c(vout, vout_final):
    return abs(vout[-1] - vout_final) / SLOPE_V_PER_K


def check_end(end_error, reference, reference_final, core, core_final):
    """Refuse a transient whose reference, core or output does not end at the live operating point."""
    for name, values, value in (("reference", reference, reference_final), ("core", core, core_final)):
        if abs(values[-1] - value) > END_ERROR_FRACTION * abs(value):
            raise SystemExit(f"{name} ends at {values[-1]:.6g}, the operating point is {value:.6g}")
    if end_error > END_ERROR_C:
        raise SystemExit(f"vout ends {end_error:.3f} C from the operating point")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    _, final = measure.read_table(os.path.join(directory, "startup_op.dat"), 4)
    vout_final, reference_final, core_final, i_core = (column[0] for column in final)
    time, (supply, vout, reference, core, idd) = measure.read_table(os.path.join(directory, "startup.dat"), 5)

    start = supply_up(time, supply)

    end_error = end_error_c(vout, vout_final)
    print(f"end_error_c = {end_error:.4f}")
    check_end(end_error, reference, reference_final, core, core_final)

    error = measure.settle_error(time, vout, start + AFTER_SUPPLY_S, vout_final) / SLOPE_V_PER_K
    bias = measure.settle_time(time, reference, start, reference_final)
    settle_core = measure.settle_time(time, core, start, core_final)

    # time-weighted mean over the last stretch, since the steps are uneven
    late = time >= time[-1] - AVERAGE_S
    idd_mean = np.trapezoid(idd[late], time[late]) / (time[late][-1] - time[late][0])

    print(f"error_c = {error:.4f}")
    print(f"idd_ua = {idd_mean * 1e6:.3f}")
    print(f"bias_settle_us = {bias * 1e6:.3f}")
    print(f"core_settle_us = {settle_core * 1e6:.3f}")
    print(f"i_core_ua = {i_core * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())

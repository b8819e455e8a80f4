import os
import sys

import numpy as np

from sietempmonitor import measure

SLOPE_V_PER_K = 1.8e-3
SUPPLY_MIN_V = 1.62
AFTER_WAKE_S = 50e-6
WAKE_BAND_C = 0.5

# The off figures are taken over the last stretch of en low, once the nodes have settled.
OFF_WINDOW_S = 10e-6
OFF_SETTLE_S = 20e-6
OFF_GUARD_S = 0.1e-6

# The transient must end at the live operating point, or a core that never restarted would pass.
END_ERROR_C = 0.1
END_ERROR_FRACTION = 0.01


def edges(time, gate):
    high = gate >= 0.5
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0:
        raise SystemExit("en never falls in the record")
    rises = np.flatnonzero(~high[:-1] & high[1:])
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise SystemExit("en never rises again in the record")
    return time[falls[0] + 1], time[rises[0] + 1]


def main():
    directory = os.environ["SIGNOFF_DIR"]
    _, final = measure.read_table(os.path.join(directory, "powerdown_op.dat"), 4)
    vout_final, reference_final, core_final, i_core = (column[0] for column in final)
    time, (supply, gate, vout, reference, core, idd) = measure.read_table(os.path.join(directory, "powerdown.dat"), 6)

    reached = np.nonzero(supply >= SUPPLY_MIN_V)[0]
    if reached.size == 0:
        raise SystemExit(f"the supply never reached {SUPPLY_MIN_V} V")
    supply_up = time[reached[0]]
    fall, rise = edges(time, gate)

    end_error_c = abs(vout[-1] - vout_final) / SLOPE_V_PER_K
    print(f"end_error_c = {end_error_c:.4f}")
    print(f"i_core_ua = {i_core * 1e6:.4f}")
    for name, values, value in (("reference", reference, reference_final), ("core", core, core_final)):
        if abs(values[-1] - value) > END_ERROR_FRACTION * abs(value):
            raise SystemExit(f"{name} ends at {values[-1]:.6g}, the operating point is {value:.6g}")
    if end_error_c > END_ERROR_C:
        raise SystemExit(f"vout ends {end_error_c:.3f} C from the operating point")

    # off state, only when en fell on a full supply and stayed low long enough
    if supply_up <= fall and rise - fall >= OFF_SETTLE_S + OFF_WINDOW_S:
        window = (time >= rise - OFF_GUARD_S - OFF_WINDOW_S) & (time <= rise - OFF_GUARD_S)
        if np.count_nonzero(window) < 2:
            raise SystemExit("the off window holds fewer than two points")
        off_idd = np.trapezoid(idd[window], time[window]) / (time[window][-1] - time[window][0])
        print(f"off_idd_ua = {off_idd * 1e6:.4f}")
        print(f"off_vout_mv = {np.max(np.abs(vout[window])) * 1e3:.4f}")

    # wake-up, only when en rose on a full supply
    if supply_up <= rise:
        error = measure.settle_error(time, vout, rise + AFTER_WAKE_S, vout_final) / SLOPE_V_PER_K
        band = WAKE_BAND_C * SLOPE_V_PER_K / abs(vout_final)
        print(f"wake_error_c = {error:.4f}")
        print(f"wake_core_settle_us = {measure.settle_time(time, core, rise, core_final) * 1e6:.3f}")
        print(f"wake_us = {measure.settle_time(time, vout, rise, vout_final, band) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())

import os
import sys

import numpy as np

from bench import startup
from sietempmonitor import measure

SLOPE_V_PER_K = measure.TARGET_SLOPE_V_PER_K
AFTER_WAKE_S = 50e-6
WAKE_BAND_C = 0.5

# The off figures are taken over the last stretch of en low, once the nodes have settled.
OFF_WINDOW_S = 10e-6
OFF_SETTLE_S = 20e-6
OFF_GUARD_S = 0.1e-6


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

    supply_up = startup.supply_up(time, supply)
    fall, rise = edges(time, gate)

    end_error = startup.end_error_c(vout, vout_final)
    print(f"end_error_c = {end_error:.4f}")
    print(f"i_core_ua = {i_core * 1e6:.4f}")
    startup.check_end(end_error, reference, reference_final, core, core_final)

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

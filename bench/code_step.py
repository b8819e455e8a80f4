import os
import sys

import numpy as np

from sietempmonitor import measure

SLOPE_V_PER_K = measure.TARGET_SLOPE_V_PER_K
STEP_S = 10e-6
BANDS = (("settle_03mv_us", 0.3e-3), ("settle_05c_us", 0.5 * SLOPE_V_PER_K))

# Neighbouring codes differ by 0.4 % of vout, so a pin that never moved shows as a step under
# half of that.
TRIM_STEP = 0.004


def main():
    directory = os.environ["SIGNOFF_DIR"]
    _, final = measure.read_table(os.path.join(directory, "code_step_op.dat"), 1)
    vout_final = final[0][0]
    time, (vout, _, _) = measure.read_table(os.path.join(directory, "code_step.dat"), 3)

    vout_before = measure.value_at(time, vout, STEP_S)
    step = vout_final - vout_before
    if abs(step) < TRIM_STEP / 2 * abs(vout_before):
        raise SystemExit(f"vout moves by {step * 1e3:.3f} mV, less than half a trim step")
    print(f"step_mv = {step * 1e3:.4f}")

    for name, band in BANDS:
        settle = measure.settle_time(time, vout, STEP_S, vout_final, tolerance=band / abs(vout_final))
        print(f"{name} = {settle * 1e6:.3f}")

    # worst excursion against the new value, to show a glitch through the tree
    after = time > STEP_S
    print(f"excursion_mv = {np.max(np.abs(vout[after] - vout_final)) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())

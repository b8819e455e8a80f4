import os
import sys

from sietempmonitor import measure

SLOPE_V_PER_K = 1.8e-3
FORCED_PGATE_V = 0.05


def main():
    directory = os.environ["SIGNOFF_DIR"]
    _, final = measure.read_table(os.path.join(directory, "forced_op.dat"), 2)
    vout_final, core_final = (column[0] for column in final)
    time, (vout, core, pgate, dp) = measure.read_table(os.path.join(directory, "forced.dat"), 4)

    # The run means nothing unless it starts from the forced state.
    if pgate[0] > FORCED_PGATE_V or dp[0] < pgate[0] + 1.0:
        raise SystemExit(f"the run starts at pgate {pgate[0]:.3f} V and dp {dp[0]:.3f} V, not in the forced state")

    end_error_c = abs(vout[-1] - vout_final) / SLOPE_V_PER_K
    print(f"end_error_c = {end_error_c:.4f}")
    print(f"core_peak_ratio = {core.max() / core_final:.3f}")
    print(f"forced_settle_us = {measure.settle_time(time, core, time[0], core_final) * 1e6:.3f}")
    print(f"output_settle_us = {measure.settle_time(time, vout, time[0], vout_final, 0.5 * SLOPE_V_PER_K / vout_final) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())

import os
import sys

from sietempmonitor import measure

COLD_C = -40.0
HOT_C = 125.0


def check_range(temps, name):
    """Refuse a temperature sweep that does not run from COLD_C to HOT_C.

    ngspice keeps the points of a DC sweep that failed part way, so a short table would pass.
    """
    if abs(temps[0] - COLD_C) > 1e-3 or abs(temps[-1] - HOT_C) > 1e-3:
        raise SystemExit(f"{name} runs from {temps[0]:g} to {temps[-1]:g} C, not from {COLD_C:g} to {HOT_C:g} C")


def main():
    temps, (vout, i_core, idd, margin) = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "ptat.dat"), 4)
    check_range(temps, "ptat.dat")

    print(f"slope_mv_per_k = {measure.slope_mv_per_k(temps, vout):.5f}")
    print(f"nonlinearity_c = {measure.nonlinearity_c(temps, vout):.4f}")
    print(f"vout_27c_v = {measure.value_at(temps, vout, 27.0):.5f}")
    print(f"i_core_ua = {measure.value_at(temps, i_core, 27.0) * 1e6:.4f}")
    print(f"idd_ua = {measure.value_at(temps, idd, 27.0) * 1e6:.3f}")
    print(f"idd_max_ua = {idd.max() * 1e6:.3f}")
    print(f"opamp_margin_mv = {margin.min() * 1e3:.1f}")


if __name__ == "__main__":
    sys.exit(main())

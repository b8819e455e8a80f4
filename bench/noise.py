import os
import sys

from sietempmonitor import measure

SLOPE_V_PER_K = measure.TARGET_SLOPE_V_PER_K

# The ADC converts every 2.2 us, about 455 thousand readings a second.
READING_SPACING_S = 2.2e-6
COUNTS = (1, 16, 64)

# Every block that holds res_high_po must show its thermal noise, or the total is understated.
# Drawn blocks are extracted with their devices renumbered, so a block's resistors are found by
# the prefix of their contributions in the noise summary.
POLY_BLOCKS = ("xbias", "xptat", "xamp", "xmirror", "xfollower")


def poly_noise(path):
    totals = {block: 0.0 for block in POLY_BLOCKS}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            name = name.strip()
            if not name.endswith(".rbody_thermal"):
                continue
            for block in POLY_BLOCKS:
                if name.startswith(f"onoise_total_r.xdut.{block}."):
                    totals[block] += float(value)
    return totals


def main():
    directory = os.environ["SIGNOFF_DIR"]
    silent = [block for block, total in poly_noise(os.path.join(directory, "noise_summary.txt")).items() if total <= 0]
    if silent:
        print(f"noise: no thermal noise from the poly resistors of {', '.join(silent)}", file=sys.stderr)
        return 1
    frequencies, (density,) = measure.read_table(os.path.join(directory, "noise_spectrum.dat"), 1)
    for count in COUNTS:
        noise = measure.averaged_noise(frequencies, density, count, READING_SPACING_S)
        name = "reading" if count == 1 else f"mean{count}"
        print(f"{name}_uv_rms = {noise * 1e6:.2f}")
        print(f"{name}_mk_rms = {noise / SLOPE_V_PER_K * 1e3:.2f}")


if __name__ == "__main__":
    sys.exit(main())

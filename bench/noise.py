import os
import sys

from sietempmonitor import measure

SLOPE_V_PER_K = measure.TARGET_SLOPE_V_PER_K

# The ADC converts every 2.2 us, about 455 thousand readings a second.
READING_SPACING_S = 2.2e-6
COUNTS = (1, 16, 64)


def main():
    directory = os.environ["SIGNOFF_DIR"]
    frequencies, (density,) = measure.read_table(os.path.join(directory, "noise_spectrum.dat"), 1)
    for count in COUNTS:
        noise = measure.averaged_noise(frequencies, density, count, READING_SPACING_S)
        name = "reading" if count == 1 else f"mean{count}"
        print(f"{name}_uv_rms = {noise * 1e6:.2f}")
        print(f"{name}_mk_rms = {noise / SLOPE_V_PER_K * 1e3:.2f}")


if __name__ == "__main__":
    sys.exit(main())

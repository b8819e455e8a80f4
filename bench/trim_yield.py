import argparse
import os
import sys

from sietempmonitor.population import LIMITS_C, MINIMUM_PARTS, SEED, PopulationError, predict

BENCH = "model"
CORNERS = ("tt", "ss_cold", "ff_hot")
MINIMUM_SAMPLES = 20
HEADER = ("Corner", "Samples", "Parts", "Failed trims", *(f"Within {limit:.1f} C" for limit in LIMITS_C), "Mean - 3 sigma", "Mean + 3 sigma")


def row(prediction):
    return (
        prediction.corner,
        str(prediction.samples),
        str(prediction.parts),
        str(prediction.failed),
        *(f"{100 * prediction.within(limit):.2f} %" for limit in LIMITS_C),
        f"{prediction.low:+.2f} C",
        f"{prediction.high:+.2f} C",
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bench.trim_yield")
    parser.add_argument("directory", help="the --out folder of the model bench's block runs")
    parser.add_argument("--samples", type=int, default=MINIMUM_SAMPLES, help="samples that each corner must hold")
    args = parser.parse_args(argv)
    if args.samples < MINIMUM_SAMPLES:
        parser.error(f"--samples must be at least {MINIMUM_SAMPLES}")
    bench_dir = os.path.join(args.directory, "spec", BENCH)

    rows = [HEADER]
    status = 0
    for corner in CORNERS:
        try:
            rows.append(row(predict(bench_dir, corner, args.samples, MINIMUM_PARTS, SEED)))
        except PopulationError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1

    print(f"Model, after trim at 27 C, {MINIMUM_PARTS} parts a corner at seed {SEED}, from {bench_dir}")
    widths = [max(len(line[column]) for line in rows) for column in range(len(HEADER))]
    for line in rows:
        cells = [line[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(line[1:], widths[1:])]
        print("  ".join(cells))
    return status


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import sys

from bench import deck
from bench import ptat
from sietempmonitor import measure
from sietempmonitor.trim import trim_code

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
READ_TEMP_C = 27.0
READ_CODE = 16
COLD_C = -40.0
HOT_C = 125.0

# The sweep's process first repeats the reading, so both processes must see the same mismatch.
READ = """set num_threads=1
set numdgt=12
option temp={temp}
op
print v(vout)
let i_core = (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
print i_core
"""
CONTROL_READ = ".control\n" + READ + ".endc\n"
CONTROL_SWEEP = ".control\n" + READ + """alterparam code={code}
reset
dc temp -40 125 5
wrdata sweep.dat v(vout)
.endc
"""

READING = re.compile(r"^v\(vout\) = (\S+)$", re.MULTILINE)
CORE_CURRENT = re.compile(r"^i_core = (\S+)$", re.MULTILINE)


def circuit_files():
    return [
        os.environ["SIGNOFF_HEADER"],
        os.environ["SIGNOFF_NETLIST"],
        f"{ROOT}/netlist/sietempmonitor.spice",
        f"{ROOT}/bench/fixture.spice",
    ]


def run(name, control, files=None, tolerated=()):
    circuit = "".join(f".include {path}\n" for path in files or circuit_files())
    output = deck.run("trim", name, circuit + control, tolerated)
    readings = READING.findall(output)
    currents = CORE_CURRENT.findall(output)
    if len(readings) != 1 or len(currents) != 1:
        raise RuntimeError(f"{name}: expected one reading of vout and of the core current")
    return float(readings[0]), float(currents[0])


def main(files=None, tolerated=()):
    reading, i_core = run("read", CONTROL_READ.format(temp=READ_TEMP_C), files, tolerated)
    code = trim_code([reading], READ_TEMP_C, code=READ_CODE)

    repeat, _ = run("sweep", CONTROL_SWEEP.format(temp=READ_TEMP_C, code=code), files, tolerated)
    if repeat != reading:
        raise RuntimeError(f"second process read {repeat!r} V, first read {reading!r} V")

    temps, (vout,) = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "sweep.dat"), 1)
    ptat.check_range(temps, "sweep.dat")
    error, _ = measure.trim_error_c(temps, vout)
    span = measure.value_at(temps, vout, 125.0) - measure.value_at(temps, vout, -40.0)

    print(f"reading_v = {reading:.6f}")
    print(f"i_core_ua = {i_core * 1e6:.4f}")
    print(f"code = {code}")
    print(f"error_c = {error:.4f}")
    print(f"span_v = {span:.5f}")
    print(f"error_cold_c = {measure.error_at_c(temps, vout, COLD_C):.4f}")
    print(f"error_hot_c = {measure.error_at_c(temps, vout, HOT_C):.4f}")

    # IDEAL TRIM
    # The gain is linear in the code, so scaling the sweep to its exact 27 C target removes only
    # the quantisation. The sweep has no 27 C point, and interpolating between 25 and 30 C errs by
    # well under 0.001 K.
    print(f"ideal_error_cold_c = {measure.error_at_c(temps, vout, COLD_C, READ_TEMP_C):.4f}")
    print(f"ideal_error_hot_c = {measure.error_at_c(temps, vout, HOT_C, READ_TEMP_C):.4f}")


if __name__ == "__main__":
    sys.exit(main())

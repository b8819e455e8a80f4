import os
import re
import sys

from bench import deck
from bench import ptat
from bench import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICE = "sky130_fd_pr__res_high_po"

# The classic models read their corner and temperature coefficient under the classic library's
# names. They are set from the combined set's own values, so every description sits at the
# same resistor corner and only the device's equations differ.
PARAMETERS = """.param tc1rpolybody = {tc1sky130_fd_pr__res_generic_pobody}
.param tc2rpolybody = {tc2sky130_fd_pr__res_generic_pobody}
.param sky130_fd_pr__res_high_po__var = {sw_poly_head_res - 1}
.param sky130_fd_pr__res_high_po__var_mult = {40*(sw_poly_head_res - 1)}
"""


def kit_path(*parts):
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set, so the classic models cannot be found")
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", *parts)
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing")
    return path


def classic(name):
    return kit_path("libs.ref", "sky130_fd_pr", "spice", name)


# DESCRIPTIONS
# The combined set that signoff loads already defines every name below, and ngspice keeps the
# first definition of a subcircuit, so the classic models are renamed in copies in the run's
# folder and the netlists' instances follow them. Magic names a drawn unit by its width
# (sky130_fd_pr__res_high_po_1p41, _0p69) and its instances with a capital X, so both forms are renamed
# and searched for.
def scalable():
    models = [(classic(f"{DEVICE}.model.spice"), rf"\b{DEVICE}\b", "scalable_res_high_po")]
    plain = [kit_path("libs.tech", "ngspice", "parasitics", "sky130_fd_pr__model__parasitic__res_po.model.spice")]
    instances = [
        (rf"\b{DEVICE} ", "scalable_res_high_po "),
        (rf"\b{DEVICE}_1p41 ", "scalable_res_high_po w=1.41 "),
        (rf"\b{DEVICE}_0p69 ", "scalable_res_high_po w=0.69 "),
    ]
    return models, plain, instances


def fixed():
    models = [
        (classic(f"{DEVICE}_1p41.model.spice"), rf"\b{DEVICE}_1p41\b", "fixed_res_high_po_1p41"),
        (classic(f"{DEVICE}_0p69.model.spice"), rf"\b{DEVICE}_0p69\b", "fixed_res_high_po_0p69"),
    ]
    instances = [
        (rf"\b{DEVICE} w=1\.41 ", "fixed_res_high_po_1p41 "),
        (rf"\b{DEVICE} w=0\.69 ", "fixed_res_high_po_0p69 "),
        (rf"\b{DEVICE}_1p41 ", "fixed_res_high_po_1p41 "),
        (rf"\b{DEVICE}_0p69 ", "fixed_res_high_po_0p69 "),
    ]
    return models, [], instances


DESCRIPTIONS = {"scalable": scalable, "fixed": fixed}

# The fixed-width models give a unit's resistance as a polynomial in its own voltage, which
# overflows in a Newton step far from the solution at ss_cold and ff_hot. ngspice rejects that
# step and converges by gmin stepping, so the message is taken out of the error search. The
# sweep must still reach both ends of the range, which ptat.py and trim.py hold.
TOLERATED = {
    "scalable": (),
    "fixed": (r"^Error: \S+, \d+ out of range for (\^|pow)\n\s+in line b\.\S+\.brhrpoly_(1p41|0p69)\n",),
}


def substitute(source, target, patterns):
    with open(source) as handle:
        text = handle.read()
    for pattern, replacement in patterns:
        text = re.sub(pattern, replacement, text)
    with open(target, "w") as handle:
        handle.write(text)
    return text


def poly_capacitance(header):
    """The classic library's poly-to-substrate capacitances at the header's resistor corner.

    The combined set's high corner lacks them, and the classic models read them.
    """
    with open(header) as handle:
        corner = re.search(r"/rescap/(res_[a-z]+__cap_[a-z]+)\.spice$", handle.read(), re.MULTILINE)
    if corner is None:
        raise SystemExit(f"{header} names no resistor and capacitor corner")
    with open(kit_path("libs.tech", "ngspice", "r+c", corner.group(1) + ".spice")) as handle:
        values = re.findall(r"^\+\s*(crpf\w*)\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    if not values:
        raise SystemExit(f"the classic library gives no poly capacitance at {corner.group(1)}")
    return "".join(f".param {name} = {value}\n" for name, value in values)


def circuit(description):
    """Files that simulate the macro under a description, in include order."""
    directory = os.environ["SIGNOFF_DIR"]
    models, plain, instances = DESCRIPTIONS[description]()

    header = os.path.join(directory, f"{description}_header.spice")
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for index, (source, pattern, name) in enumerate(models):
        copy = os.path.join(directory, f"{description}_models{index}.spice")
        if name not in substitute(source, copy, [(pattern, name)]):
            raise SystemExit(f"{source} does not define {pattern}")
        lines.append(f".include {copy}")
    lines += [f".include {path}" for path in plain]
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n" + PARAMETERS + poly_capacitance(os.environ["SIGNOFF_HEADER"]))

    files = [header]
    for source in (os.environ["SIGNOFF_NETLIST"], f"{ROOT}/netlist/sietempmonitor.spice", f"{ROOT}/bench/fixture.spice"):
        copy = os.path.join(directory, f"{description}_{os.path.basename(source)}")
        # The copy lives in the run's folder, where ngspice would look for the source's relative
        # includes, so they are made absolute.
        beside = [(r"(?m)^\.include\s+(?!/)(\S+)", rf".include {os.path.dirname(source)}/\1")]
        text = substitute(source, copy, instances + beside)
        left = re.search(rf"^x\S*\s.*\b{DEVICE}(_\w+)?\b.*$", text, re.MULTILINE | re.IGNORECASE)
        if left:
            raise SystemExit(f"{source} keeps an instance that the {description} description does not cover: {left.group(0)}")
        files.append(copy)
    return files


def ptat_deck(files):
    """bench/ptat.sp with the description's files in place of signoff's header, cells and fixture."""
    with open(f"{ROOT}/bench/ptat.sp") as handle:
        lines = handle.read().splitlines()[1:]
    body = [f".include {path}" for path in files]
    for line in lines:
        include = re.match(r"^\.include\s+(\S+)$", line)
        if include is None:
            body.append(line)
        elif include.group(1) not in ("../netlist/sietempmonitor.spice", "fixture.spice"):
            body.append(f".include {ROOT}/bench/{include.group(1)}")
    return "\n".join(line for line in body if line.strip() != ".end") + "\n"


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("ptat", "trim") or sys.argv[2] not in DESCRIPTIONS:
        raise SystemExit(f"usage: python3 -m bench.descriptions ptat|trim {'|'.join(DESCRIPTIONS)}")
    bench, description = sys.argv[1:]
    files = circuit(description)
    if bench == "trim":
        return trim.main(files, TOLERATED[description])
    deck.run("descriptions", "ptat", ptat_deck(files), TOLERATED[description])
    return ptat.main()


if __name__ == "__main__":
    sys.exit(main())

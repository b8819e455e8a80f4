import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/sietempmonitor.toml"
# Every simulation of the main configuration loads the compiled model, so the copies take it too.
PROJECT = ["Makefile", "pyproject.toml", "bench", "netlist", "sietempmonitor", "signoff", "build/veriloga"]
FIGURES = ["code", "error_c", "error_cold_c", "error_hot_c", "ideal_error_cold_c", "ideal_error_hot_c"]

# The kit divides every mismatch draw by sqrt(mult) and uses mult nowhere else in these devices,
# so a huge mult removes one device's mismatch while the seed still draws the same numbers for
# every other device. A device added to a copy takes draws in netlist order and shifts those of
# every device after it, so a candidate keeps its count of kit devices or adds them last.
NO_MISMATCH = "mult=1e12"

# GROUPS
# Each takes (cell, instance, device) and says whether the instance loses its mismatch.
GROUPS = {
    "pnp": lambda cell, name, device: "pnp" in device and cell == "tsm_core",
    "sources": lambda cell, name, device: cell == "tsm_ptat" and re.fullmatch(r"xs[ab][123]|xc[ab]", name),
    "copy": lambda cell, name, device: cell == "tsm_ptat" and re.fullmatch(r"xsc[123]|xcc", name),
    "pair": lambda cell, name, device: cell == "tsm_core" and re.fullmatch(r"xm[12][ab]", name),
    "load": lambda cell, name, device: cell == "tsm_amp" and re.fullmatch(r"xml[12]b?", name),
    "stage2": lambda cell, name, device: cell == "tsm_amp" and name in ("xmt", "xm2", "xm2s"),
    "follower": lambda cell, name, device: cell == "tsm_follower" and "fet" in device,
    "bias": lambda cell, name, device: (cell == "tsm_bias" or name == "xlift") and "fet" in device,
    "startup": lambda cell, name, device: (
        cell in ("tsm_ptat", "tsm_amp") and "fet" in device
        and not re.fullmatch(r"xs[abc][123]|xc[abc]|xlift|xml[12]b?|xmt|xm2|xm2s", name)
    ),
    "resistors": lambda cell, name, device: "res_high_po" in device,
    "switches": lambda cell, name, device: cell == "tsm_mirror" and name.startswith("xswitch"),
}
BLOCKS = dict(GROUPS)
GROUPS["all"] = lambda *instance: any(rule(*instance) for rule in BLOCKS.values())
INSTANCE = re.compile(r"^(x\w+)\s.*?\b(sky130_fd_pr__\w+)")


def quench(text, cell, rule):
    """Netlist text with mult=1e12 on every kit device that the rule picks, and their count."""
    lines = []
    count = 0
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and rule(cell, match.group(1), match.group(2)):
            body, dollar, comment = line.partition(" $ ")
            line = f"{body} {NO_MISMATCH}" + (dollar + comment if dollar else "")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def copy_project(source, destination):
    if os.path.exists(destination):
        shutil.rmtree(destination)
    os.makedirs(destination)
    for name in PROJECT:
        path = os.path.join(source, name)
        if os.path.isdir(path):
            shutil.copytree(path, os.path.join(destination, name), ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(path, destination)


def make_copy(source, destination, group):
    copy_project(source, destination)
    if group == "full":
        return 0
    total = 0
    directory = os.path.join(destination, "netlist")
    for file in sorted(os.listdir(directory)):
        if not file.startswith("tsm_") or not file.endswith(".spice"):
            continue
        path = os.path.join(directory, file)
        with open(path) as handle:
            text, count = quench(handle.read(), file[: -len(".spice")], GROUPS[group])
        with open(path, "w") as handle:
            handle.write(text)
        total += count
    if total == 0:
        raise RuntimeError(f"group {group} matched no device")
    return total


def simulate(project, corners, samples, seed, cores, out):
    """Run the trim bench on the schematics, where the groups' mult takes effect.

    signoff exits non-zero when a row is missed, which is no failure here, so the run is judged
    by read_run, which fails on any sample that printed no figures.
    """
    command = [
        "signoff", "sim", CONFIG, "trim", "--schematic", "--corner", ",".join(corners),
        "--samples", str(samples), "--seed", str(seed), "-j", str(cores), "--out", out,
    ]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.log"), "w") as log:
        log.write(" ".join(command) + f"\nexit {result.returncode}\n" + result.stdout + result.stderr)
    for corner in corners:
        read_run(out, corner, samples)


# READING
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def read_run(out, corner, samples):
    """Figures of the first `samples` samples at one corner as arrays, failing on any missing one.

    signoff numbers the samples of seed S from S * 10000 + 1, so they are sorted by number.
    """
    directory = os.path.join(out, "spec", "trim")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(directory)) if match)
    if len(numbers) < samples or numbers[samples - 1] - numbers[0] != samples - 1:
        raise RuntimeError(f"{directory} holds {len(numbers)} samples at {corner}, not {samples} in a row")
    table = {name: [] for name in FIGURES}
    for number in numbers[:samples]:
        path = os.path.join(directory, f"{corner}_sample_{number}", "command.log")
        if not os.path.isfile(path):
            raise RuntimeError(f"no result for {corner} sample {number}: {path}")
        with open(path) as handle:
            figures = dict(FIGURE.findall(handle.read()))
        for name in FIGURES:
            if name not in figures:
                raise RuntimeError(f"{path} does not print {name}")
            table[name].append(float(figures[name]))
    table["sample"] = numbers[:samples]
    return {name: np.array(values) for name, values in table.items()}


def sigma(values):
    return float(np.std(values, ddof=1))


def spread(values):
    mean = float(np.mean(values))
    return mean, sigma(values), mean + 3 * sigma(values), mean - 3 * sigma(values)


# TABLES
def check_common(base, other, samples):
    if not np.array_equal(base["sample"][:samples], other["sample"][:samples]):
        raise RuntimeError("the two runs do not hold the same samples, so their draws differ")


def attribution_table(full, off):
    """Sigma and mean of each group's share, and of the quantisation, after trim at -40 and 125 C."""
    rows = []
    for group, run in off.items():
        samples = len(run["sample"])
        check_common(full, run, samples)
        cold = full["ideal_error_cold_c"][:samples] - run["ideal_error_cold_c"]
        hot = full["ideal_error_hot_c"][:samples] - run["ideal_error_hot_c"]
        rows.append((group, samples, sigma(cold), sigma(hot), float(np.mean(cold)), float(np.mean(hot))))
    cold = full["error_cold_c"] - full["ideal_error_cold_c"]
    hot = full["error_hot_c"] - full["ideal_error_hot_c"]
    rows.append(("quantisation", len(full["sample"]), sigma(cold), sigma(hot), float(np.mean(cold)), float(np.mean(hot))))
    return rows


def print_attribution(corner, full, off):
    print(f"\n{corner}, schematic, after trim, share of each group (full run less the run without it)")
    print(f"{'group':<14}{'samples':>8}{'sigma -40 C':>12}{'sigma 125 C':>12}{'mean -40 C':>12}{'mean 125 C':>12}")
    rows = attribution_table(full, off)
    for group, samples, cold, hot, mean_cold, mean_hot in rows:
        print(f"{group:<14}{samples:>8}{cold:12.3f}{hot:12.3f}{mean_cold:12.3f}{mean_hot:12.3f}")
    blocks = [row for row in rows if row[0] not in ("all", "quantisation")]
    root_cold = np.sqrt(sum(row[2] ** 2 for row in blocks))
    root_hot = np.sqrt(sum(row[3] ** 2 for row in blocks))
    print(f"{'root sum sq.':<22}{root_cold:12.3f}{root_hot:12.3f}")
    totals = (("ideal trim", "ideal_error_cold_c", "ideal_error_hot_c"), ("real trim", "error_cold_c", "error_hot_c"))
    for label, cold, hot in totals:
        print(f"{label:<14}{len(full['sample']):>8}{sigma(full[cold]):12.3f}{sigma(full[hot]):12.3f}"
              f"{np.mean(full[cold]):12.3f}{np.mean(full[hot]):12.3f}")


def print_spread(label, run, samples):
    mean, deviation, high, low = spread(run["error_c"][:samples])
    print(f"{label:<28}error_c mean {mean:+.3f} sigma {deviation:.3f}  mean+3sigma {high:+.3f}  mean-3sigma {low:+.3f}")


def print_comparison(corner, base, other, samples):
    check_common(base, other, samples)
    print(f"\n{corner}, {samples} common samples, schematic, after trim")
    print_spread("base", base, samples)
    print_spread("candidate", other, samples)
    for name in ("ideal_error_cold_c", "ideal_error_hot_c", "error_cold_c", "error_hot_c"):
        a = base[name][:samples]
        b = other[name][:samples]
        print(f"  {name:<20} sigma {sigma(a):.3f} -> {sigma(b):.3f}  mean {np.mean(a):+.3f} -> {np.mean(b):+.3f}"
              f"  sigma of the difference {sigma(a - b):.3f}")


# NOMINAL PROFILE
# The profile copy routes the pnp bases and emitters, the core sources' drains and the copy's
# drain through 0 V sources, so the terms of the output can be taken apart at every temperature.
PROBES = {
    "tsm_core": [
        (r"^(xq1) vss (\w+) ea ", r"\1 vss base1 emitter1 "),
        (r"^(xq8[a-h]) vss (\w+) eb ", r"\1 vss base8 emitter8 "),
        (r"^\.ends", "vbase1 base1 {base} 0\nvemitter1 ea emitter1 0\nvbase8 base8 {base} 0\nvemitter8 eb emitter8 0\n.ends"),
    ],
    "tsm_ptat": [
        (r"^(xca) na ", r"\1 drain_a "),
        (r"^(xcb) nb ", r"\1 drain_b "),
        (r"^(xcc) copy ", r"\1 drain_copy "),
        (r"^\.ends", "vsource_a drain_a na 0\nvsource_b drain_b nb 0\nvcopy drain_copy copy 0\n.ends"),
    ],
}
PROFILE_BENCH = """
[[bench]]
name = "profile"
command = "python3 -m bench.attribution probe"
cell = ["tsm_bias", "tsm_core", "tsm_ptat", "tsm_amp", "tsm_mirror", "tsm_follower"]

[[bench]]
name = "pnp_terms"
command = "python3 -m bench.attribution pnp-terms"
cell = ["tsm_core"]
"""

# PNP TERMS
# Copies of tsm_core whose pnp units each have one effect of the kit's model taken out carry
# PTAT emitter currents alone. The share of an effect is the change of delta-VBE's error after
# an ideal trim.
PNP_UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model"
PNP_VARIANTS = {
    "kit": [],
    "reverse_early": [(r"var = 4.3", "var = 1e6")],
    "high_injection": [(r"ikf = 0.00038589", "ikf = 1e3")],
    "ideality_drift": [(r"tnf1 = 5.972e-006", "tnf1 = 0"), (r"tnf2 = -3.0e-008", "tnf2 = 0")],
    "series_resistance": [(r"rb = 73.32", "rb = 0"), (r"re = 5.3848", "re = 0"), (r"rbm = 25.19", "rbm = 0")],
    "beta": [(r"bf = '16.603\*dkbfpp5x\*sw_nw_rs_mult\*\*0.95\*\(1\+mm_bf\)'", "bf = 1e6"),
             (r"ise = '1.0310e-015\*dkisepp5x\*\(1-mm_bf\)'", "ise = 0")],
}


def pnp_terms():
    from sietempmonitor import measure

    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_bjt.spice")
    with open(kit) as handle:
        text = handle.read()
    start = text.index(f".subckt  {PNP_UNIT} ")
    end = text.index(f".ends {PNP_UNIT}") + len(f".ends {PNP_UNIT}")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()
    core = re.search(r"^\.subckt tsm_core .*?^\.ends\b.*?$", cells, re.MULTILINE | re.DOTALL)
    if not core or PNP_UNIT not in core.group(0):
        raise RuntimeError(f"no tsm_core with {PNP_UNIT} in {os.environ['SIGNOFF_NETLIST']}")
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for name, edits in PNP_VARIANTS.items():
        unit = text[start:end].replace(PNP_UNIT, f"unit_{name}").replace(PNP_MODEL, f"model_{name}")
        for pattern, replacement in edits:
            unit, count = re.subn(pattern, replacement, unit)
            if count != 1:
                raise RuntimeError(f"{name}: {pattern!r} matched {count} times in the kit's unit")
        lines.append(unit)
        lines.append(core.group(0).replace("tsm_core", f"tsm_core_{name}").replace(PNP_UNIT, f"unit_{name}"))
        # 2 uA at 27 C into Q1 and into Q8, PTAT as in the loop. The input pair is idle.
        lines.append(f"b1_{name} 0 e1_{name} i = 2e-6 * (temper + 273.15) / 300.15")
        lines.append(f"b8_{name} 0 e8_{name} i = 2e-6 * (temper + 273.15) / 300.15")
        lines.append(f"xcore_{name} e1_{name} e8_{name} 0 0 0 0 0 0 tsm_core_{name}")
    probes = " ".join(f"v(e1_{name})-v(e8_{name})" for name in PNP_VARIANTS)
    lines += [".control", "set num_threads=1", "dc temp -40 125 5", f"wrdata pnp.dat {probes}", ".endc", ".end"]
    directory = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(directory, "pnp.sp"), "w") as deck:
        deck.write("* pnp terms\n" + "\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "pnp.sp"], cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, "pnp.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError("ngspice failed in pnp.sp, see pnp.log")
    temps, columns = measure.read_table(os.path.join(directory, "pnp.dat"), len(PNP_VARIANTS))
    kit_dvbe = columns[0]
    ideal_slope = BOLTZMANN_OVER_CHARGE * np.log(8.0)
    print(f"excess_27_pct = {(measure.value_at(temps, kit_dvbe, 27.0) / (ideal_slope * 300.15) - 1) * 100:.3f}")
    print(f"slope_excess_pct = {(measure.fit_line(temps, kit_dvbe)[0] / ideal_slope - 1) * 100:.3f}")
    for end, temp in (("cold", -40.0), ("hot", 125.0)):
        print(f"pnp_{end}_c = {ideal_error(temps, kit_dvbe, temp):.4f}")
    for name, dvbe in zip(list(PNP_VARIANTS)[1:], columns[1:]):
        for end, temp in (("cold", -40.0), ("hot", 125.0)):
            print(f"{name}_{end}_c = {ideal_error(temps, kit_dvbe, temp) - ideal_error(temps, dvbe, temp):.4f}")
        share = (measure.fit_line(temps, kit_dvbe)[0] - measure.fit_line(temps, dvbe)[0]) / ideal_slope
        print(f"{name}_slope_pct = {share * 100:.3f}")


VECTORS = [
    "v(vout)", "v(xdut.vtap)", "v(xdut.ea)", "v(xdut.nb)", "v(xdut.ea)", "v(xdut.eb)", "v(xdut.nb)",
    "i(v.xdut.xcore.vemitter1)", "i(v.xdut.xcore.vbase1)", "i(v.xdut.xcore.vemitter8)", "i(v.xdut.xcore.vbase8)",
    "i(v.xdut.xptat.vsource_a)", "i(v.xdut.xptat.vsource_b)", "i(v.xdut.xptat.vcopy)",
]
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
TERMS = ["follower", "opamp", "lift", "currents", "beta", "pnp_rest", "copy", "string"]


def make_profile_copy(source, destination):
    copy_project(source, destination)
    for cell, edits in PROBES.items():
        path = os.path.join(destination, "netlist", cell + ".spice")
        with open(path) as handle:
            text = handle.read()
        base = re.search(r"^xq1 vss (\w+) ea ", text, re.MULTILINE)
        for pattern, replacement in edits:
            if base:
                replacement = replacement.replace("{base}", base.group(1))
            text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
            if count == 0:
                raise RuntimeError(f"{cell}: the probe edit {pattern!r} found nothing")
        with open(path, "w") as handle:
            handle.write(text)
    with open(os.path.join(destination, CONFIG), "a") as handle:
        handle.write(PROFILE_BENCH)


def ideal_error(temps, vout, temp_c):
    from sietempmonitor import measure
    return measure.error_at_c(temps, vout, temp_c, ideal_trim_c=27.0)


def probe():
    from bench import trim
    from sietempmonitor import measure
    from sietempmonitor.trim import trim_code

    reading, _ = trim.run("read", trim.CONTROL_READ.format(temp=trim.READ_TEMP_C))
    code = trim_code(reading, trim.READ_TEMP_C, code=trim.READ_CODE)
    # reset returns the temperature to the corner's, so 27 C is set again for the check of the interpolation
    control = (
        ".control\n" + trim.READ.format(temp=trim.READ_TEMP_C)
        + f"alterparam code={code}\nreset\noption temp={trim.READ_TEMP_C}\nop\nlet vout_27 = v(vout)\nprint vout_27\n"
        + f"dc temp -40 125 5\nwrdata profile.dat {' '.join(VECTORS)}\n.endc\n"
    )
    trim.run("profile", control)
    temps, columns = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "profile.dat"), len(VECTORS))
    vout, vtap, na, nb, ea, eb, r1t, emitter1, base1, emitter8, base8, source_a, source_b, copy = columns
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "profile.log")) as log:
        printed = re.search(r"^vout_27 = (\S+)$", log.read(), re.MULTILINE)
    if not printed:
        raise RuntimeError("profile.log holds no vout_27")
    vout_27 = float(printed.group(1))

    thermal = BOLTZMANN_OVER_CHARGE * (temps + measure.KELVIN_OFFSET)
    across_r1 = r1t - eb
    alpha1 = (emitter1 - base1) / emitter1
    alpha8 = (emitter8 - base8) / emitter8
    x_terms = {
        "opamp": -(na - nb),
        "lift": (na - ea) - (nb - r1t),
        "currents": thermal * np.log(emitter1 / emitter8),
        "beta": thermal * np.log(alpha1 / alpha8),
    }
    x_terms["pnp_rest"] = (ea - eb) - thermal * np.log(8.0) - x_terms["currents"] - x_terms["beta"]
    copy_ratio = copy / source_b
    string_ratio = vtap * source_b / (copy * across_r1)

    def at_27(values):
        return measure.value_at(temps, values, 27.0)

    # Each term is removed from the output in turn, and its share is the change of the error after
    # an ideal trim. A ratio is held at its 27 C value rather than removed, since a constant gain trims out.
    removed = {"follower": vtap}
    for term, values in x_terms.items():
        removed[term] = vout - vtap * values / across_r1
    removed["copy"] = vout - vtap * (1 - at_27(copy_ratio) / copy_ratio)
    removed["string"] = vout - vtap * (1 - at_27(string_ratio) / string_ratio)

    print(f"code = {code}")
    for name, temp in (("cold", -40.0), ("27", 27.0), ("hot", 125.0)):
        print(f"error_{name}_c = {measure.error_at_c(temps, vout, temp):.4f}")
    print(f"interpolation_27_uv = {(at_27(vout) - vout_27) * 1e6:.3f}")
    for name, temp in (("cold", -40.0), ("hot", 125.0)):
        total = ideal_error(temps, vout, temp)
        print(f"ideal_error_{name}_c = {total:.4f}")
        shares = 0.0
        for term in TERMS:
            share = total - ideal_error(temps, removed[term], temp)
            shares += share
            print(f"{term}_{name}_c = {share:.4f}")
        print(f"sum_{name}_c = {shares:.4f}")
    for name, temp in (("cold", -40.0), ("27", 27.0), ("hot", 125.0)):
        gain = measure.value_at(temps, vtap / across_r1, temp)
        print(f"follower_offset_{name}_uv = {measure.value_at(temps, vout - vtap, temp) * 1e6:.2f}")
        print(f"opamp_offset_{name}_uv = {measure.value_at(temps, na - nb, temp) * 1e6:.2f}")
        print(f"beta_{name}_uv = {measure.value_at(temps, x_terms['beta'], temp) * 1e6:.2f}")
        print(f"pnp_rest_{name}_uv = {measure.value_at(temps, x_terms['pnp_rest'], temp) * 1e6:.2f}")
        print(f"base1_{name}_na = {measure.value_at(temps, base1, temp) * 1e9:.3f}")
        print(f"base8_{name}_na = {measure.value_at(temps, base8, temp) * 1e9:.3f}")
        print(f"emitter1_{name}_ua = {measure.value_at(temps, emitter1, temp) * 1e6:.4f}")
        print(f"copy_ratio_{name} = {measure.value_at(temps, copy_ratio, temp):.6f}")
        print(f"string_ratio_{name} = {measure.value_at(temps, string_ratio, temp):.6f}")
        print(f"gain_{name} = {gain:.4f}")


def profile(arguments):
    out = under_build(arguments.out)
    project = os.path.join(out, "project")
    make_profile_copy(ROOT, project)
    run = os.path.join(out, "run")
    command = [
        "signoff", "sim", CONFIG, "profile", "pnp_terms", "--schematic",
        "--corner", arguments.corner, "-j", str(arguments.cores), "--out", run,
    ]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim failed in {project}")


# COMMANDS
def under_build(path):
    out = os.path.abspath(os.path.join(ROOT, path))
    build = os.path.join(ROOT, "build")
    if os.path.commonpath([out, build]) != build:
        raise RuntimeError(f"{out} is not under {build}")
    return out


def attribute(arguments):
    out = under_build(arguments.out)
    groups = ["full"] + [group for group in arguments.groups.split(",") if group]
    for group in groups[1:]:
        if group not in GROUPS:
            raise RuntimeError(f"unknown group {group}, known: {', '.join(GROUPS)}")
    runs = {}
    for group in groups:
        project = os.path.join(out, group)
        run = os.path.join(out, "runs", group)
        samples = arguments.full_samples if group == "full" and arguments.full_samples else arguments.samples
        if not arguments.reuse or not os.path.isdir(run):
            count = make_copy(ROOT, project, group)
            print(f"{group}: {count} devices without mismatch, {samples} samples", flush=True)
            simulate(project, arguments.corner.split(","), samples, arguments.seed, arguments.cores, run)
        runs[group] = (run, samples)
    for corner in arguments.corner.split(","):
        full = read_run(runs["full"][0], corner, runs["full"][1])
        print_spread(f"\n{corner} full", full, runs["full"][1])
        off = {group: read_run(run, corner, samples) for group, (run, samples) in runs.items() if group != "full"}
        print_attribution(corner, full, off)


def worst(cold, hot):
    return np.where(np.abs(cold) > np.abs(hot), cold, hot)


def predict(population, base, candidate, changed, samples):
    """mean + 3 sigma of a candidate over the population's samples, from common-sample runs.

    The population's ideal-trim errors at -40 and 125 C are shifted by the candidate's mean change
    and scaled to its predicted sigma. The sigma follows from var(new share) - var(old share) of the
    groups that the candidate changes, whose old shares come from their runs without mismatch, and
    each sample keeps its own quantisation error. error_c is taken as the larger of the two ends.
    """
    result = []
    for end in ("cold", "hot"):
        ideal = f"ideal_error_{end}_c"
        change = candidate[ideal][:samples] - base[ideal][:samples]
        old = sum((base[ideal][:samples] - run[ideal][:samples] for run in changed), np.zeros(samples))
        values = population[ideal]
        variance = np.var(values, ddof=1) + np.var(old + change, ddof=1) - np.var(old, ddof=1)
        ratio = np.sqrt(max(variance, 0) / np.var(values, ddof=1))
        scaled = np.mean(values) + np.mean(change) + (values - np.mean(values)) * ratio
        result.append(scaled + population[f"error_{end}_c"] - values)
    errors = worst(*result)
    return float(np.mean(errors)), sigma(errors)


def compare(arguments):
    for corner in arguments.corner.split(","):
        base = read_run(arguments.base, corner, arguments.samples)
        other = read_run(arguments.candidate, corner, arguments.samples)
        print_comparison(corner, base, other, arguments.samples)
        if not arguments.population:
            continue
        population = read_run(arguments.population, corner, arguments.population_samples)
        changed = [read_run(run, corner, arguments.samples) for run in arguments.changed.split(",") if run]
        for run in changed:
            check_common(base, run, arguments.samples)
        mean, deviation = spread(population["error_c"])[:2]
        model_mean, model_sigma = predict(population, base, base, [], arguments.samples)
        predicted_mean, predicted_sigma = predict(population, base, other, changed, arguments.samples)
        print(f"  {arguments.population_samples} samples: error_c mean+3sigma {mean + 3 * deviation:+.3f}, "
              f"larger end {model_mean + 3 * model_sigma:+.3f}, candidate predicted {predicted_mean + 3 * predicted_sigma:+.3f} "
              f"(mean {predicted_mean:+.3f}, sigma {predicted_sigma:.3f})")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bench.attribution")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("attribute", help="switch off one group's mismatch at a time and tabulate sigma after trim")
    run.add_argument("--groups", default=",".join(name for name in GROUPS if name != "all"))
    run.add_argument("--corner", default="ff_hot,ss_cold")
    run.add_argument("--samples", type=int, default=40)
    run.add_argument("--full-samples", type=int, default=0, help="more samples for the run with every mismatch")
    run.add_argument("--seed", type=int, default=2)
    run.add_argument("-j", dest="cores", type=int, default=3)
    run.add_argument("--out", default="build/attribution")
    run.add_argument("--reuse", action="store_true", help="read runs already in --out instead of repeating them")
    run.set_defaults(action=attribute)

    pair = commands.add_parser("compare", help="per-sample comparison of two trim runs made with the same seed")
    pair.add_argument("base")
    pair.add_argument("candidate")
    pair.add_argument("--corner", default="ff_hot,ss_cold")
    pair.add_argument("--samples", type=int, default=40)
    pair.add_argument("--population", default="", help="the base's run with more samples, for the predicted figure")
    pair.add_argument("--population-samples", type=int, default=200)
    pair.add_argument("--changed", default="", help="runs without the mismatch of the groups that the candidate changes")
    pair.set_defaults(action=compare)

    nominal = commands.add_parser("profile", help="take the nominal part's error after trim apart into its terms")
    nominal.add_argument("--corner", default="tt,ss_cold,ff_hot")
    nominal.add_argument("-j", dest="cores", type=int, default=3)
    nominal.add_argument("--out", default="build/attribution/profile")
    nominal.set_defaults(action=profile)

    inside = commands.add_parser("probe", help="the profile copy's command bench, run by signoff")
    inside.set_defaults(action=lambda arguments: probe())
    terms = commands.add_parser("pnp-terms", help="the profile copy's command bench for the pnp pair alone")
    terms.set_defaults(action=lambda arguments: pnp_terms())

    arguments = parser.parse_args()
    arguments.action(arguments)


if __name__ == "__main__":
    sys.exit(main())

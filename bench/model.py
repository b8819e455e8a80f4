import os
import re
import sys

import numpy as np

from bench import deck
from sietempmonitor import measure
from sietempmonitor import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP_CODES = (0, 16, 31)
SWEEP = "dc temp -40 125 5"

# Tap 16 sees 250 string units to vss and the copy's cascode above, about 270 kOhm.
TAP_IMPEDANCE = "270k"

SUPPLY = """* SUPPLY AND TRIM PINS
vsupply supply 0 dc {vdd}
rsupply supply vdd 10
.param code=16
""" + f".include {ROOT}/bench/trim_bits.spice\n" + """vtrim4 pin4 0 dc {vdd*bit4}
vtrim3 pin3 0 dc {vdd*bit3}
vtrim2 pin2 0 dc {vdd*bit2}
vtrim1 pin1 0 dc {vdd*bit1}
vtrim0 pin0 0 dc {vdd*bit0}
rtrim4 pin4 trim4 1k
rtrim3 pin3 trim3 1k
rtrim2 pin2 trim2 1k
rtrim1 pin1 trim1 1k
rtrim0 pin0 trim0 1k
"""

SAMPLING_LOAD = """* ADC SAMPLING INPUT
* The switch is held closed, so the 2 pF and both switches hang on vout as in a conversion.
vadc adc_vdd 0 {vdd}
vsample sample_drive 0 {vdd}
rsample sample_drive sample 100
vdischarge discharge_drive 0 0
rdischarge discharge_drive discharge 100
xadc adc_vdd 0 vout sample discharge held adc_input
"""

CORE = """* CORE LOOP
xbias vdd 0 vdd nbias pbias pcas en_b tsm_bias
xptat vdd 0 pbias pgate pcas ea nb eb base copy tsm_ptat
xcore ea eb base nb ea dp dn tail 0 tsm_core
xamp vdd 0 vdd nbias dp dn tail pgate tsm_amp

* STRING AND TRIM
xmirror vdd 0 copy trim4 trim3 trim2 trim1 trim0 vtap tsm_mirror

* NEXT STAGE
xfollower vdd 0 en_b nbias pbias vtap vout vout tsm_follower

"""

CORE_CONTROL = """.control
set num_threads=1
set numdgt=12
op
let vtap_code16 = v(vtap)
let i_core = (v(nb) - v(eb)) * (-i(vunit)) / r1_units
print vtap_code16
print i_core
{sweep}
wrdata core.dat v(vtap)
{codes}.endc
"""

CODE_READING = """alterparam code={code}
reset
op
let vtap_code{code} = v(vtap)
print vtap_code{code}
"""

FOLLOWER = """* BIAS
vsupply supply 0 dc {{vdd}}
rsupply supply vdd 10
xbias vdd 0 vdd nbias pbias pcas en_b tsm_bias

* TAP
* The drive follows the core run's fit of vtap, so the follower runs at its input in the macro.
bdrive drive 0 v = {v0!r} + {slope!r}*(temper + {kelvin!r} - {t0!r}) + {curvature!r}*(temper + {kelvin!r} - {t0!r})^2
rtap drive vtap {impedance}

xfollower vdd 0 en_b nbias pbias vtap vout vout tsm_follower
"""

SWEEP_CONTROL = """.control
set num_threads=1
set numdgt=12
{sweep}
wrdata {name}.dat {vectors}
.endc
"""

MODEL = """* MODEL
.model tsm_model sietempmonitor v0={v0!r} slope={slope!r} curvature={curvature!r} step={step!r} offset={offset!r}
.subckt sietempmonitor vdd vss vout en trim4 trim3 trim2 trim1 trim0
ndut vdd vss vout en trim4 trim3 trim2 trim1 trim0 tsm_model
.ends
"""

NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


def includes(top=False, fixture=False, reference=False):
    lines = [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]
    if top:
        lines.append(f".include {ROOT}/netlist/sietempmonitor.spice")
    if fixture:
        lines.append(f".include {ROOT}/bench/fixture.spice")
    elif reference:
        lines.append(f".include {ROOT}/bench/core_current.spice")
    lines.append(f".include {ROOT}/bench/adc_input.spice")
    return "\n".join(lines) + "\n"


def run(name, body):
    return deck.run("model", name, body)


def reading(output, name):
    found = re.findall(rf"^{re.escape(name)} = {NUMBER}$", output, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RuntimeError(f"expected one reading of {name}, found {len(found)}")
    return float(found[0])


def table(name, columns):
    return measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name + ".dat"), columns)


def comparing():
    value = os.environ.get("SIGNOFF_COMPARE")
    if value is None:
        return True
    try:
        number = float(value)
    except ValueError:
        raise RuntimeError(f"SIGNOFF_COMPARE must be 0 or 1, got {value!r}") from None
    if number not in (0.0, 1.0):
        raise RuntimeError(f"SIGNOFF_COMPARE must be 0 or 1, got {value!r}")
    return number == 1.0


def block_runs():
    # CORE LOOP, COPY AND STRING
    codes = "".join(CODE_READING.format(code=code) for code in STEP_CODES if code != model.NOMINAL_CODE)
    control = CORE_CONTROL.format(sweep=SWEEP, codes=codes)
    output = run("core", includes(reference=True) + SUPPLY + CORE + SAMPLING_LOAD + control)
    i_core = reading(output, "i_core")
    readings = {code: reading(output, f"vtap_code{code}") for code in STEP_CODES}
    temps, (vtap,) = table("core", 1)
    v0, slope, curvature = model.fit_temperature(temps, vtap)
    step = model.step_from_codes(readings)

    # FOLLOWER
    drive = FOLLOWER.format(
        v0=v0, slope=slope, curvature=curvature, kelvin=measure.KELVIN_OFFSET, t0=model.T0_K, impedance=TAP_IMPEDANCE
    )
    control = SWEEP_CONTROL.format(sweep=SWEEP, name="follower", vectors="v(vtap) v(vout)")
    run("follower", includes() + drive + SAMPLING_LOAD + control)
    follower_temps, (vin, vout) = table("follower", 2)
    offset = model.follower_offset(follower_temps, vin, vout)

    return model.Parameters(v0, slope, curvature, step, offset), i_core


def comparison(params):
    control = SWEEP_CONTROL.format(sweep=SWEEP, name="verilog", vectors="v(vout)")
    run("verilog", includes(fixture=True) + MODEL.format(**vars(params)) + SAMPLING_LOAD + control)
    model_temps, (model_vout,) = table("verilog", 1)

    control = SWEEP_CONTROL.format(sweep=SWEEP, name="macro", vectors="v(vout)")
    run("macro", includes(top=True, fixture=True) + SAMPLING_LOAD + control)
    temps, (vout,) = table("macro", 1)
    if not np.array_equal(temps, model_temps):
        raise RuntimeError("the model's sweep and the transistors' sweep differ in temperature")

    # RESIDUAL
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "residual.dat"), "w") as record:
        for temp, model_value, value in zip(temps, model_vout, vout):
            record.write(f"{temp:8.2f} {model_value:.9f} {value:.9f} {(model_value - value) * 1e3:+.4f}\n")
    error, _ = model.max_error(temps, model_vout, vout)
    return error


def main():
    compare = comparing()
    params, i_core = block_runs()
    if compare:
        error = comparison(params)
        print(f"max_error_mv = {error * 1e3:.4f}")
    for name, value in model.to_figures(params).items():
        print(f"{name} = {value:.6g}")
    print(f"i_core_ua = {i_core * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())

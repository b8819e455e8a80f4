# sietempmonitor

sietempmonitor is a trimmed die-temperature sensor, a hard macro on SKY130 for a microcontroller. It gives the microcontroller's SAR ADC a buffered voltage proportional to absolute temperature, 1.8 mV/K after a one-point gain trim at 27 C (540.3 mV at 27 C, 419.7 mV at -40 C, 716.7 mV at 125 C). It runs from 1.62 to 1.98 V on 1.8 V devices and draws about 30 uA at the typical corner.

```
 vdd ──┬──────────────┬───────────────────────────┬──────────────────────┐
       │              │ pgate, pcas               │ pgate, pcas          │ pbias
   tsm_bias       tsm_ptat: cascoded lvt      tsm_mirror: cascoded     tsm_follower:
   beta           sources, Rlift pair, R1,    lvt copy, R2 string,     lvt-input two-stage
   multiplier     core start-up               32-tap tree mux  ──vtap─► buffer, class-A ──► vout ──► ADC input
   nbias pbias pcas   na │        │ nb         trim4..trim0             output
       │          tsm_core: Q1 (centre unit), Q8 (eight around it),
       │                    16 dummies, op-amp NMOS input pair
       └────────► tsm_amp: op-amp tail, lvt load, second stage, Miller cap ──► pgate
```

The op-amp holds na equal to nb, so the core current is delta-VBE of the 1:8 pnp pair over R1. The copy source drives the same current into the R2 string, and the selected tap gives vtap = (R_tap / R1) delta-VBE. R1 is 25.5 string units and tap k is 234 + k units, so code k sets a gain of 1 + 0.004 (k - 16) of code 16's.

## Results

All figures below come from `signoff run signoff/sietempmonitor.toml` (the `make test` step of CI) on the schematic netlists, since no block is drawn yet. The slope, linearity, supply, settling, start-up and stability rows are before trim at code 16. The trim rows are after the one-point trim at 27 C, over 30 fixed-seed mismatch samples at each corner. The worst corner is given.

| Row | Limit | Value | Corner | View, trim |
|---|---|---|---|---|
| ptat_typical | 1.764 to 1.836 mV/K | 1.788 mV/K | tt | schematic, before trim |
| ptat_corners | 1.70 to 1.92 mV/K | 1.787 to 1.789 mV/K | all three | schematic, before trim |
| nonlinearity | at most 0.75 C, extracted core | 0.159 C | tt | schematic, before trim (extracted core pending) |
| nonlinearity_stretch | at most 0.3 C | 0.159 C | tt | schematic, before trim |
| trim_error | within ±4.0 C, mean ± 3 sigma | +3.06 / -1.89 C | ff_hot | schematic, after trim |
| trim_error_stretch | within ±2.5 C | +3.06 C, missed | ff_hot | schematic, after trim |
| span | at least 0.28 V | 0.295 V | ss_cold | schematic, after trim |
| line_sensitivity | at most 2.5 mV/V | 0.059 mV/V | ff_hot, 27 C | schematic, before trim |
| supply_current | at most 40 uA | 30.2 uA | tt | schematic |
| settling | at most 0.3 mV | 0.027 mV | ss_cold | schematic |
| startup | at most 0.5 C | 0.032 C | ss_cold | schematic |
| bias_startup | at most 50 us | 3.6 us | ss_cold | schematic |
| core_startup | at most 50 us | 34.1 us | ss_cold | schematic |
| core_stability | at least 45 deg | 55.3 deg | ff_hot | schematic |
| follower_stability | at least 45 deg | 69.6 deg | ff_hot | schematic |
| model_match | at most 0.5 mV | not built | tt | model (pending) |

The project adds two rows of its own:

| Row | Limit | Value | Corner | View |
|---|---|---|---|---|
| startup_final, output at the end of the start-up transient against the live DC operating point | at most 0.1 C | 0.0001 C | ss_cold | schematic |
| trim_law, every code's output over code 16's against 1 + 0.004 (code - 16) | at most 0.5 step | 0.004 step | ss_cold | schematic |

The supply current reaches 46 uA at ff_hot, where no row bounds it. The stretch row for the trimmed error is out of reach by analysis, because the pnp pair's XTI mismatch and the trim quantisation alone give 2.3 K at three sigma.

The outer codes are recorded outside CI by `make ptat-codes` (schematic, before trim, tt). Code 0 gives 1.674 mV/K and code 31 gives 1.896 mV/K, 0.936 and 1.060 of code 16's slope as the trim law asks, with nonlinearity of 0.158 and 0.159 C against 0.159 C at code 16.

What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| vout | analog output | 1.8 mV/K times absolute temperature after trim, drives the ADC's sampling input |
| trim4 .. trim0 | digital inputs, 1.8 V | binary gain trim code, trim4 the MSB, 16 is the untrimmed default |

The macro has no enable pin, so it runs whenever vdd is up. The trim pins steer the tap mux directly through five kit inverters.

## Use

The main job, the typical temperature sweep at code 16:

    make ptat

Every test, as CI runs it (builds the generated netlist and the Python environment, runs pytest, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`):

    make test

CI itself is `bash .ci/run`, which installs what it uses and then calls `make test`.

## Tools

- `signoff`, the project's sign-off command, must be on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- Python 3.9 or later with NumPy, and pytest for the tests. `make` creates a virtual environment in `build/venv` with both. The benches run their scripts as modules from the project's root, so they import the package `sietempmonitor` from the tree. `pip install .` installs it elsewhere.

The kit has no transmission-gate cell, so the ADC's sampling switch in `bench/adc_input.spice` is built from nfet_01v8 and pfet_01v8 and driven by kit inverters. That cell is part of the benches, not of the macro.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, and the top `sietempmonitor.spice`. `tsm_mirror.spice` is generated by `tsm_mirror.py`. |
| `bench/` | ngspice decks, their post-processing scripts and the shared fixture |
| `sietempmonitor/` | product Python: measurement code and the production trim procedure |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and the notes on design failures |

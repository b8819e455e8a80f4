# sietempmonitor

sietempmonitor is a trimmed die-temperature sensor, a hard macro on SKY130 for a microcontroller. It gives the microcontroller's SAR ADC a buffered voltage proportional to absolute temperature, 1.8 mV/K after a one-point gain trim at 27 C (540.3 mV at 27 C, 419.7 mV at -40 C, 716.7 mV at 125 C). It runs from 1.62 to 1.98 V on 1.8 V devices, draws 25 uA at the typical corner and at most 40 uA at every corner, and powers down to nanoamps with en low.

```
 vdd ──┬──────────────┬───────────────────────────┬──────────────────────┐
       │              │ pgate, pcas, pbias        │                      │ pbias
   tsm_bias       tsm_ptat: three cascoded    tsm_mirror: R2 string,   tsm_follower:
   beta           lvt stacks (a, b, copy) in  32 taps,  ──────vtap───► lvt-input two-stage
   multiplier,    one array ──────────copy──► 10 pF on vtap            buffer, class-A ──► vout ──► ADC input
   en inverter    base lift, R1               trim4..trim0             output, pull-down
 en ──┤               ea │   base │   │ nb
       │ nbias        tsm_core: Q1 (centre unit), Q8 (eight around it), 16 dummies, op-amp NMOS input pair
       └────────► tsm_amp: op-amp tail, lvt load, second stage, Miller cap,
                           core loop start-up, parks ──► pgate
```

The op-amp holds Q1's emitter (ea) equal to the top of R1 (nb), so the core current is delta-VBE of the 1:8 pnp pair over R1. The pnp bases share one node, lifted by one pbias unit and the base currents through about 130 kOhm, which sets the op-amp's input near 0.7 V at 125 C without putting a resistor in either branch. The copy stack, the third of tsm_ptat's source stacks, drives the same current into the R2 string, and the selected tap gives vtap = (R_tap / R1) delta-VBE. Tap k is 234 + k string units, so code k sets a gain of 1 + 0.004 (k - 16) of code 16's. R1 is 24.875 of the string's own units, so the tap ratio has no temperature coefficient under any of the kit's descriptions of the resistor, with a 3-square n+ diffusion segment in series. The segment makes R1 rise about 13 ppm/K faster than the string, which cancels most of delta-VBE's growth beyond PTAT. A 10 pF MIM capacitor from vtap to vss keeps supply ripple off the output. The follower's input pair sits in a well fed from vdd through about 190 kOhm and 2 pF, and four smaller MIM capacitors (2 pF on each op-amp input, 1 pF from the op-amp's first-stage output to pgate, 2 pF on the string's top) keep ripple up to 30 MHz from rectifying into a shift of the output (`doc/failures.rst`).

The specification's five blocks map onto six cells:

| Specification's block | Cells |
|---|---|
| beta-multiplier reference with its start-up | tsm_bias |
| 1:8 pnp core in a 3x3 common-centroid array | tsm_core, with the base lift and R1 in tsm_ptat |
| two-stage Miller op-amp with its own start-up | tsm_core (its NMOS input pair, drawn beside the pnp field) and tsm_amp (the rest) |
| cascoded PMOS mirror into the trimmed string | tsm_ptat (the copy stack and its cascode) and tsm_mirror (the R2 string, the tap tree, the trim inverters and the vtap capacitor) |
| two-stage PMOS-input follower | tsm_follower |

All six cells are drawn, each by one script in `layout/` with its own configuration in `signoff/`. The top cell, `layout/sietempmonitor.py`, places them and joins them with straps drawn by hand into one hard macro of 543.0 x 253.7 um with every pin on its bottom edge, and Magic writes its LEF abstract. `signoff/sietempmonitor_macro.toml` checks the whole drawn macro (`layout/README.md`, `doc/datasheet.md`).

The mirror's copy stack sits in tsm_ptat beside the two core stacks, so that the three stacks are drawn as one common-centroid array. A threshold difference of 1 mV between the copy and the core stacks moves the trimmed error at 125 C by 0.6 to 0.7 K, and drawn in two cells by two scripts they could be matched only in orientation. tsm_mirror takes the copy's drain as its port tap31, the top of the string.

en low powers the macro down: the bias lines and the core op-amp's nodes are parked, both start-ups are held off and vout is pulled to vss. The macro needs no logic beyond the kit inverters on en and the trim pins. There is therefore no RTL, no OpenROAD flow and no logic fault. The trim code is held on five pins by the microcontroller.

## Results

All figures below come from `signoff run` of `signoff/sietempmonitor.toml`, of the whole drawn macro's configuration and of the six blocks' configurations in `bash .ci/run` on a clean clone of commit 558a98a with an empty HOME, which ended SIGNOFF PASS on all eight in 27 min on a quiet machine. The same CI took 33 min on commit 9096731, which changes only the documents and the descriptions bench, so the ripple bench now runs each of its five frequencies apart. CI on commit 40c6707, with that change, gave the same figures, frequency by frequency, and ended SIGNOFF PASS on all eight in 20 min. Every bench of the main configuration simulates all six blocks from their extracted layouts (capacitance only), under the schematic top netlist, so the top cell's own straps are left out (`layout/README.md`). The slope, linearity, supply, settling, start-up, stability, power-down, ripple and step rows are before trim at code 16. The trim rows are after the one-point trim at 27 C, over 30 fixed-seed mismatch samples at each corner. The worst corner is given. `doc/datasheet.md` gives min, typ and max over the corners, with the datasheet's own figures beside them.

signoff marks a row "met on the schematic" where its deck holds kit devices that are in no layout. Here these are the benches' own fixture, the ADC's sampling switch and its kit inverters in `bench/adc_input.spice`, so the macro's six blocks are extracted in those rows too.

| Row | Limit | Value | Corner | View, trim |
|---|---|---|---|---|
| ptat_typical | 1.764 to 1.836 mV/K | 1.8015 mV/K | tt | extracted, before trim |
| ptat_corners | 1.70 to 1.92 mV/K | 1.8000 to 1.8017 mV/K | all three | extracted, before trim |
| nonlinearity | at most 0.75 C, extracted core | 0.110 C | ss_cold | extracted, before trim |
| nonlinearity_stretch | at most 0.3 C | 0.110 C | ss_cold | extracted, before trim |
| trim_error | within ±4.0 C, mean ± 3 sigma | -3.09 / +3.72 C | ff_hot | extracted, after trim |
| trim_error_stretch | within ±2.5 C | +3.72 C, missed | ff_hot | extracted, after trim |
| span | at least 0.28 V | 0.2920 V | tt | extracted, after trim |
| line_sensitivity | at most 2.5 mV/V | 0.074 mV/V | ff_hot, 27 C | extracted, before trim |
| supply_current | at most 40 uA | 25.0 uA | tt | extracted |
| settling | at most 0.3 mV | 0.070 mV | ss_cold | extracted |
| startup | at most 0.5 C | 0.012 C | ss_cold | extracted |
| bias_startup | at most 50 us | 4.0 us | ss_cold | extracted |
| core_startup | at most 50 us | 11.8 us | ss_cold | extracted |
| core_stability | at least 45 deg | 65.0 deg | ff_hot | extracted |
| follower_stability | at least 45 deg | 59.8 deg | ff_hot | extracted |
| model_match | at most 0.5 mV | 0.101 mV | tt | model against the extracted blocks, before trim |

The project adds rows of its own:

| Row | Limit | Value | Corner | View |
|---|---|---|---|---|
| startup_final, output at the end of the 100 us ramp's transient against the live DC operating point | at most 0.1 C | 0.0001 C | ss_cold | extracted |
| startup_fast_error, output error 50 us after 1.62 V on a 1 us ramp | at most 0.5 C | 0.019 C | ss_cold | extracted |
| startup_fast_final, the 1 us ramp's end against the live operating point | at most 0.1 C | 0.0001 C | ss_cold | extracted |
| core_settle, core current within 1 % after 1.62 V on the 100 us ramp | at most 25 us | 11.8 us | ss_cold | extracted |
| supply_current_corners, supply current from the start-up bench's transient | at most 40 uA | 38.3 uA | ff_hot | extracted |
| supply_rejection_1mhz, rejection at the closed 2 pF at 1 MHz | at least 26 dB | 40.2 dB | ff_hot | extracted |
| supply_rejection_least, least rejection over 100 Hz to 100 MHz | at least 20 dB | 24.3 dB | ss_cold | extracted |
| ripple_shift, largest shift of the sample's mean under 100 mV peak-to-peak of supply ripple at 1 to 30 MHz | at most 0.9 mV | 0.230 mV | ss_cold | extracted |
| opamp_margin, smallest Vds - Vdsat of the core op-amp over -40 to 125 C | at least 50 mV | 150.3 mV | ff_hot | extracted |
| trim_law, every code's output over code 16's against 1 + 0.004 (code - 16) | at most 0.5 step | 0.0048 step | ff_hot | extracted |
| model_slope, the model's S at vtap from its block runs | 1.791 to 1.809 mV/K | 1.7993 to 1.8006 mV/K | all three | extracted, before trim |
| off_current, supply current with en low | at most 1 uA | 0.055 uA | ff_hot | extracted |
| off_output, vout with en low | at most 10 mV | 0.024 mV | ff_hot | extracted |
| wake_error, output error 50 us after en rises | at most 0.5 C | 0.0035 C | ss_cold | extracted |
| wake_core_settle, core current within 1 % after en rises | at most 25 us | 18.4 us | ss_cold | extracted |
| wake_pulse_final, output 150 us after a 200 ns en low pulse against the live operating point | at most 0.1 C | 0.0003 C | ss_cold | extracted |
| wake_ramp_final, en low from 50 to 80 us of the 100 us supply ramp, the end against the live operating point | at most 0.1 C | 0.0002 C | ss_cold | extracted |
| supply_step_recovery, the sample within 0.5 C after a 100 mV supply step in 100 ns and after the step back | at most 10 us | 8.15 us | tt | extracted |

The whole drawn macro has a configuration of its own, `signoff/sietempmonitor_macro.toml`. It passes DRC (the kit's KLayout deck and Magic), LVS of the whole macro against the top netlist and the six blocks' netlists (506 devices and 9 ports), extraction and signoff's LEF check, and holds four rows on the whole extracted macro with the top cell's straps, before trim.

| Row | Limit | Value | Corner |
|---|---|---|---|
| macro_slope, slope over -40 to 125 C at code 16 | 1.7915 to 1.8115 mV/K | 1.8015 mV/K | tt |
| macro_nonlinearity | at most 0.159 C | 0.109 C | tt |
| macro_supply_rejection_1mhz | at least 26 dB | 40.9 dB | ff_hot |
| macro_supply_rejection_least, 100 Hz to 100 MHz | at least 20 dB | 24.7 dB | ss_cold |

Its planted fault, `trim_straps_crossed`, exchanges the trim3 and trim4 pins at the macro's edge, so that each drives the other's input of tsm_mirror. LVS finds the trim4 pin on trim3's inverter, and macro_slope reads 1.7438 mV/K, code 8's slope for code 16 on the pins.

Each block passes DRC (the kit's KLayout deck and Magic), LVS (netgen) and extraction, and holds one row on the block alone, with SIGNOFF PASS on its own configuration in the same CI run. Each has a planted layout fault, caught by LVS and by its row (`layout/README.md`).

| Block | Row | Limit | Value | Planted fault |
|---|---|---|---|---|
| tsm_core | core_dvbe_slope, delta-VBE at 2 uA a branch over -40 to 125 C | 175 to 187 uV/K | 182.43 to 182.46 uV/K | one Q8 unit drawn as a dummy |
| tsm_ptat | ptat_source_match, a's and the copy's currents against b's at the core's bias | at most 0.01 % | 1.2e-4 % at ff_hot | one copy unit's drain on b's |
| tsm_amp | amp_systematic_offset, the op-amp's input offset with tsm_core's pair | -250 to +250 uV | -58 to +112 uV | a load dummy wired to dp |
| tsm_mirror | mirror_law, vtap at every code against 1 + 0.004 (code - 16) | at most 0.25 step | 0.003 step at ff_hot | tap 7 brought out one unit low |
| tsm_bias | bias_current_tt, _ss_cold, _ff_hot, the reference current against its schematic's within 10 % | 0.91 to 1.11, 0.63 to 0.77, 1.42 to 1.74 uA | 1.009, 0.695, 1.580 uA | one source of the 4:1 array left off the degeneration |
| tsm_follower | follower_systematic_offset, in unity gain | -500 to +500 uV | +36 to +64 uV | a pair dummy wired to vfb |

The main configuration's planted faults are caught as follows. All four are slips in the layout scripts of the drawn blocks, since a patch to a drawn block's schematic no longer reaches any bench (`doc/failures.rst`).

| Fault | Caught by | Figure |
|---|---|---|
| core_startup_removed, the core loop's start-up clamp and boost left out of tsm_amp's drawing | core_startup | 99.3 us at ss_cold |
| trim_pair_swapped, one trim2 switch pair of tsm_mirror drawn with its gates swapped | trim_law | 4.0 steps at every corner |
| r1_branch_joint_off, a joint of R1's seven-unit branch in tsm_ptat drawn one unit to the right | model_slope | 1.827 to 1.828 mV/K at every corner |
| bias_startup_ungated, the reference start-up's pull-up chain and kick drain drawn onto vdd and vss in tsm_bias | off_current | 54.1 to 71.8 uA at every corner |

The error after trim, mean ± 3 sigma, in the views that the blocks had as they were drawn. Extraction gives every finger a mismatch draw of its own, so every sample at a seed is a new part and the views compare as populations.

| Run | View | ff_hot | ss_cold | tt |
|---|---|---|---|---|
| CI, 30 samples, commit 558a98a | all six extracted | +3.72 / -3.09 C | +3.38 / -2.60 C | +3.18 / -2.88 C |
| `make trim-200`, 200 samples at seed 2, commit 558a98a | all six extracted | +2.96 / -2.51 C | +3.03 / -2.81 C | not run |
| CI, 30 samples, commit b6befde | tsm_core, tsm_ptat, tsm_amp, tsm_mirror extracted | +2.34 / -2.28 C | +3.44 / -2.89 C | +3.19 / -3.07 C |
| CI, 30 samples, commit e1c6037 | tsm_core extracted, schematic tsm_ptat, tsm_amp, tsm_mirror | +2.86 / -2.29 C | +3.32 / -2.86 C | +3.37 / -3.12 C |
| `make trim-200`, 200 samples at seed 2, commit 7b6ba3e | tsm_core, tsm_ptat, tsm_amp, tsm_mirror extracted | +3.07 / -2.52 C | +2.93 / -2.84 C | not run |
| `make trim-200`, 200 samples at seed 2, commit 3f58f66 | tsm_core extracted, schematic tsm_ptat, tsm_amp, tsm_mirror | +3.16 / -2.71 C | +3.21 / -2.81 C | not run |
| `make trim-200`, 200 samples at seed 2, commit 5bdc1f4, copy stack in tsm_mirror | tsm_core extracted | +3.05 / -2.70 C | +3.15 / -2.98 C | not run |

CI's 30 samples put the worst corner at ff_hot, +3.72 C, where 200 samples at another seed give +2.96 C, and no sample of those 400 lies beyond 2.5 C. A sigma from 30 samples is uncertain by about 13 %, and at ff_hot these 30 drew a larger share of quantisation than the 200 (`doc/mismatch.rst`). With all six blocks drawn the 200 samples moved by 0.12 C or less against four blocks drawn.

With all six blocks extracted, a nominal part trims to code 16 at every corner and keeps +0.18, +0.62 and -0.49 C at tt, ss_cold and ff_hot (`make descriptions` on commit 12aca4d, the trim bench at `--samples 0`), most of it the trim's quantisation: after an ideal trim it keeps at most 0.20 C. `make descriptions` gives the same figures under the kit's two other descriptions of res_high_po within 0.1 C after an ideal trim, but for the fixed-width models at ss_cold, whose sweep did not finish (`doc/datasheet.md`). The copy stack's move into tsm_ptat changed the order of the mismatch draws, so every sample at a given seed is a new part, and 200 samples give the same figures within 0.17 C. `doc/mismatch.rst` takes the spread apart on the earlier R1 and again at ff_hot on the R1 and netlist built here, where the shares agree, and records three attempts at the 2.5 C stretch row, which stays out of reach because the pnp pair's XTI mismatch and the trim quantisation alone leave about 0.87 K of sigma at 125 C. `doc/model.rst` compares the model's prediction with the transistors on the earlier R1, and was not rerun.

The supply current stays within 40 uA at every corner of the lock, and reaches 41.3 uA at the crossing of slow devices, 1.62 V and 125 C with low resistors, with all six blocks extracted (`doc/crossings.rst`).

The outer codes at tt (`make plots` on commit 558a98a, the ptat bench at codes 0, 16 and 31, all six blocks extracted, before trim) give 1.6862, 1.8015 and 1.9096 mV/K, 0.936 and 1.060 of code 16's slope as the trim law asks, with nonlinearity of 0.109 to 0.110 C. `make ptat-codes` runs the same two outer codes alone.

What is not built yet, and every row not met, is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| vout | analog output | 1.8 mV/K times absolute temperature after trim, drives the ADC's sampling input, at vss while en is low |
| en | digital input, 1.8 V | high runs the macro, low powers it down |
| trim4 .. trim0 | digital inputs, 1.8 V | binary gain trim code, trim4 the MSB, 16 is the untrimmed default |

The port order is `vdd vss vout en trim4 trim3 trim2 trim1 trim0`. Every pin sits on the drawn macro's bottom edge, at the places that `doc/datasheet.md` and the LEF give. en goes through a kit inverter in tsm_bias and another in tsm_amp, and the trim pins steer the tap mux directly through five kit inverters, so no pin draws static current. Take no reading for 45 us after en rises. This holds at the lock's three corners. After a short en low pulse (200 ns to 1 us) at 1.62 V with slow devices and high resistors, at 27 C and at 125 C, and on skewed dies there, a reading at 45 us falls outside the 0.5 C band (`doc/datasheet.md`).

## Use

The main job, the typical temperature sweep at code 16:

    make ptat

Every test, as CI runs it (builds the generated netlist and the Python environment, runs pytest, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`):

    make test

CI itself is `bash .ci/run`, which installs what it uses and then calls `make test`.

The drawn blocks' and the top cell's GDS, and the macro's LEF abstract for the microcontroller's place and route, none of them committed, are written to `build/gds/` and `build/lef/sietempmonitor.lef` by:

    make gds lef

Runs too long for CI are make targets whose results are recorded in `doc/`:

| Target | Run | Record |
|---|---|---|
| `make crossings` | every block's shortest bench at the crossings of the specification's ranges | `doc/crossings.rst` |
| `make ramp-1ms` | start-up on a 1 ms supply ramp at the three corners | `doc/crossings.rst` |
| `make startup-forced` | the core loop released from pgate at vss and dp at vdd, at ss_cold and tt | `doc/crossings.rst` |
| `make enable-pulse` | the power-down bench with en low pulses of 50 ns to 20 us, at ss_cold and ff_hot | `doc/datasheet.md` |
| `make off-current-crossings` | the power-down bench at the 125 C crossings | `doc/datasheet.md`, `doc/crossings.rst` |
| `make descriptions` | ptat and the nominal trim under the kit's three descriptions of res_high_po, at the three corners | `doc/datasheet.md` |
| `make trim-200` | 200 mismatch samples of the trim bench at seed 2, ff_hot and ss_cold | `doc/mismatch.rst` |
| `make ptat-codes` | the ptat bench at codes 0 and 31 | above |
| `make trim-yield` | the model's block runs over 40 mismatch samples at seed 3, then 10 000 parts through the model and the production trim at the three corners | `doc/model.rst` |
| `make datasheet-runs` | the noise, supply current, trim-code step and ground benches, and every CI bench but trim and powerdown, at the three corners | `doc/datasheet.md` |
| `make plots` | the runs behind the datasheet's plots, then `doc/plots.py`, which redraws the five PNGs in `doc/` | `doc/datasheet.md` |
| `make layout-plot` | `doc/plots.py` alone for the drawn macro's picture, which needs no run | `doc/datasheet.md` |

## Tools

- `signoff`, the project's sign-off command, must be on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 and the sky130A kit under `$PDK_ROOT`.
- OpenVAF, which compiles `veriloga/sietempmonitor.va` into `build/veriloga/sietempmonitor.osdi`. Every simulation of the main configuration loads it.
- Magic and netgen, which signoff runs for DRC, LVS and extraction of the drawn blocks. Magic also writes the macro's LEF (`layout/sietempmonitor_lef.tcl`).
- Python 3.9 or later with NumPy 2, Matplotlib for the plots, pytest for the tests and the klayout module for the layout scripts and the layout picture. `make` creates a virtual environment in `build/venv` with all four. The benches run their scripts as modules from the project's root, so they import the package `sietempmonitor` from the tree. `pip install .` installs it elsewhere.

The kit has no transmission-gate cell, so the ADC's sampling switch in `bench/adc_input.spice` is built from nfet_01v8 and pfet_01v8 and driven by kit inverters. That cell is part of the benches, not of the macro.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, and the top `sietempmonitor.spice`. `tsm_mirror.spice` is generated by `tsm_mirror.py`. |
| `layout/` | one klayout.db script a drawn block, writing `build/gds/CELL.gds`, the top cell's script and the Magic script for its LEF, the small module `drawing.py` that they share, and the layout note with each block's and the top cell's drawing, results and hand-calculated straps |
| `bench/` | ngspice decks, their post-processing scripts and the shared fixture |
| `veriloga/` | the macro's Verilog-A model |
| `sietempmonitor/` | product Python: measurement code, the production trim procedure, the model's equation and the trim-yield prediction |
| `signoff/` | the macro's configuration on its six leaves, the whole drawn macro's configuration, one configuration for each block, the locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the notes on design failures, crossings, mismatch and the model, and the datasheet's PNGs, generated by `plots.py` |

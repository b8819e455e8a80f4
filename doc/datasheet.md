# sietempmonitor datasheet

sietempmonitor is a die-temperature sensor, a hard macro on SKY130 for a microcontroller. It gives the microcontroller's SAR ADC a buffered voltage proportional to absolute temperature, 1.8 mV/K after a one-point gain trim at 27 C, so 419.7 mV at -40 C, 540.3 mV at 27 C and 716.7 mV at 125 C. It runs from 1.62 to 1.98 V on 1.8 V devices only and draws about 30 uA at the typical corner.

A 1:8 pair of substrate pnp transistors develops delta-VBE, which a two-stage op-amp forces across R1. A cascoded copy of the core current flows into a res_high_po string, the trim pins select one of its 32 taps, and a two-stage follower drives the tap voltage into the ADC's 2 pF sampling input.

Every figure here is a simulation in ngspice on the kit's models, with tsm_core extracted from its drawn layout (capacitance only) and the other blocks from their schematics with estimated wire loads. Each figure names its run and says whether it is before or after trim. A Verilog-A model of the macro is described in `doc/model.rst`.

## Block diagram

```
 vdd ──┬──────────────┬─────────────────────────┬──────────────────────┐
       │              │ pgate, pcas, pbias      │ pgate, pcas          │ pbias
   tsm_bias       tsm_ptat: cascoded        tsm_mirror: cascoded     tsm_follower:
   beta           sources, base lift,       copy, R2 string,         two-stage buffer,
   multiplier     R1                        32-tap tree mux ──vtap─► class-A output ──► vout
       │          ea │   base │   │ nb       ▲                                            │
       │          tsm_core (drawn): Q1, Q8,   trim4 .. trim0                             ▼
       │          op-amp input pair                                            ADC sampling input
       └────────► tsm_amp: rest of the core op-amp, core start-up ──► pgate      (2 pF, off-macro)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| vout | analog output | 1.8 mV/K times absolute temperature after trim, drives the ADC's sampling input |
| trim4 .. trim0 | digital inputs, 1.8 V | binary gain trim code, trim4 the MSB, 16 is the untrimmed default |

The macro has no enable pin, so it runs whenever vdd is up. The trim pins drive five kit inverters and the gates of the tap switches, so they draw no static current. They must be held at vss or vdd.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply voltage, vdd | 1.62 | 1.98 | V |
| Temperature | -40 | 125 | C |

vout is made to drive the ADC's 2 pF sampling input through its switch and nothing else.

## Electrical characteristics

The three corners are those of the specification:

| Corner | Devices | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |

Benches that sweep temperature cover -40 to 125 C at every corner. Min and max are over the three corners and Typ is tt, at code 16 unless the row says otherwise. The runs are:

- **ci**, `bash .ci/run` on a clean clone of commit 312dda4, the rows of `signoff/sietempmonitor.toml` at their corners.
- **own**, `make datasheet-runs`, the psrr, noise and supply benches of `bench/datasheet.toml` at the three corners.
- **main**, `make datasheet-runs`, the main configuration's benches other than trim, at their rows' corners.
- **plots**, `make plots`, the runs behind the plots, at tt.

The datasheet runs were made on commit 3b28950, whose netlists and benches 312dda4 keeps unchanged. Every figure below is from the extracted tsm_core with the other blocks on their schematics.

| Parameter | Conditions | Min | Typ | Max | Unit | Trim state | Run |
|---|---|---|---|---|---|---|---|
| Output slope | best fit over -40 to 125 C | 1.8000 | 1.8017 | 1.8034 | mV/K | before trim | main, ptat |
| Output at 27 C | | 540.2 | 540.3 | 540.6 | mV | before trim | main, ptat |
| Nonlinearity | largest deviation from the best-fit line | 0.0707 | 0.0707 | 0.0858 | C | before trim | main, ptat |
| Error after trim | mean ± 3 sigma of 30 mismatch samples, -40 to 125 C | -2.67 | -2.66 / +2.12 | +2.60 | C | after trim | ci, trim |
| Error after trim, nominal part | no mismatch, worst over -40 to 125 C | | +0.17 | | C | after trim | plots |
| Span, -40 to 125 C | smallest of 30 samples | 0.2932 | 0.2936 | | V | after trim | ci, trim |
| Trim law error | each code's output over code 16's against the law | 0.0026 | 0.0034 | 0.0042 | steps | all 32 codes | main, codes |
| Line sensitivity | 1.62 to 1.98 V at 27 C | 0.0006 | 0.053 | 0.090 | mV/V | before trim | main, line |
| Supply current | 27 C | 26.8 | 31.2 | 38.2 | uA | | own, supply |
| Supply current | largest over -40 to 125 C | 33.4 | 39.0 | 48.0 | uA | | own, supply |
| Core current | 27 C, per branch | 1.770 | 1.994 | 2.308 | uA | | own, supply |
| Settling error | 1 us after the discharged 2 pF is connected | 0.0019 | 0.0123 | 0.0247 | mV | before trim | main, settle |
| Start-up error | 50 us after vdd reaches 1.62 V, 100 us ramp | 0.0002 | 0.0012 | 0.0036 | C | before trim | main, startup |
| Start-up error | 50 us after vdd reaches 1.62 V, 1 us ramp | 0.0011 | 0.0030 | 0.0143 | C | before trim | main, startup |
| Core loop phase margin | | 66.6 | 74.4 | 83.1 | deg | | main, core_loop |
| Follower phase margin | sampling load connected | 69.6 | 76.8 | 85.7 | deg | | main, follower_loop |
| Supply rejection | 1 kHz | 65.2 | 68.7 | 71.0 | dB | before trim | own, psrr |
| Supply rejection | 100 kHz | 21.3 | 23.5 | 23.9 | dB | before trim | own, psrr |
| Supply rejection | 1 MHz | 3.2 | 4.2 | 4.9 | dB | before trim | own, psrr |
| Output noise | on the sampling capacitor, 1 Hz to 1 GHz, estimate from .noise | 381 | 411 | 479 | uV rms | before trim | own, noise |
| Output noise | the same, at 1.8 mV/K | 212 | 228 | 266 | mK rms | before trim | own, noise |
| Model against transistors | largest difference over -40 to 125 C at code 16 | 0.172 | 0.172 | 0.201 | mV | before trim | ci, model |

The specification bounds the supply current at tt only, at 40 uA. The macro draws more than that at ff_hot, 48.0 uA at 125 C (own, supply), and 52.5 uA at the crossing of slow devices, 1.62 V and 125 C with low resistors (`make crossings`, `doc/crossings.rst`).

## Transfer function and trim

The op-amp holds the two emitter branches at equal voltage, so the core current is delta-VBE of the 1:8 pair over R1. The copy drives the same current into the string, and the selected tap gives vtap = (R_tap / R1) delta-VBE. Tap k is 234 + k string units, so code k sets a gain of

    gain(k) = 1 + 0.004 (k - 16)

relative to code 16, from 0.936 at code 0 to 1.060 at code 31. The trim law error in the table is the largest departure of any code from this law, in steps of 0.004.

![Output against temperature at codes 0, 16 and 31](transfer.png)

The production trim is `sietempmonitor.trim.trim_code`. The part runs at a known code, 16 by default, and vout is read once.

1. Read vout at a known temperature, 27 C in the figures here.
2. Divide the reading by gain(code) to get the untrimmed output, and compare it with 1.8 mV/K times the absolute temperature.
3. The wanted code is 16 + (target / untrimmed - 1) / 0.004. It is rounded to the nearest integer, and a fraction of exactly one half rounds towards 16.
4. A reading that needs a code outside 0 to 31, a reading that is not positive, or a temperature outside -40 to 125 C is refused.
5. The code goes on trim4 .. trim0 and stays there.

A trim step is 0.4 % of the output, about 1.2 C at 300 K, so the quantisation alone leaves up to ±0.6 C at the trim temperature.

![Error after trim, nominal part and 30 mismatch samples](trim_error.png)

| Corner | Mean - 3 sigma | Mean + 3 sigma | Smallest span | Run |
|---|---|---|---|---|
| tt | -2.66 C | +2.12 C | 0.2936 V | ci, trim |
| ss_cold | -2.67 C | +2.09 C | 0.2932 V | ci, trim |
| ff_hot | -2.59 C | +2.60 C | 0.2938 V | ci, trim |

All are after the one-point trim at 27 C, over 30 mismatch samples at CI's seed, with the extracted core. The specification asks for ±4.0 C and sets a stretch goal of ±2.5 C, which these 30 samples miss by 0.1 to 0.2 C. On 200 samples at seed 2 (`make trim-200`) the same circuit gives +3.05 / -2.70 C at ff_hot and +2.96 / -2.91 C at ss_cold. The model predicts +2.97 to +3.18 C with 99.3 to 99.6 % of parts within 2.5 C and every part within 4.0 C (`make trim-yield`, `doc/model.rst`). `doc/mismatch.rst` attributes the spread by block.

R1 is built from longer res_high_po units than the string, so its temperature coefficient cancels delta-VBE's growth beyond PTAT. That rests on the ngspice model, whose head resistance has no temperature coefficient. The kit's generic model of the same device gives the head one, and under it a nominal part keeps up to +0.66 C after an ideal trim and the nonlinearity reaches 0.36 C (schematic, a reviewer's scratch runs, finding 17 of `doc/design_review.rst`). Until silicon settles which model holds, the error after trim carries that much uncertainty in its mean.

## Application circuit

```
                 sietempmonitor                          ADC sampling input
            ┌─────────────────────┐
 vdd ───────┤ vdd            vout ├───────┬──── switch ────┬──────── to the converter
            │                     │       │   (sample)     │
 code ──/5──┤ trim4 .. trim0      │       │              2 pF ═══  discharge switch
            │                 vss ├─┐     │                │           to vss
            └─────────────────────┘ ┴     └ no other load  ┴
```

The benches load vout with the ADC's input as `bench/adc_input.spice` draws it. That cell is part of the benches, not of the macro.

| Element | Device |
|---|---|
| Sampling switch | nfet_01v8 0.5/0.15 in parallel with pfet_01v8 1/0.15, driven by kit inverters |
| Sampling capacitor | cap_mim_m3_1 31.5 x 31.5 um, 2 pF |
| Discharge switch | nfet_01v8 1/0.15 to vss |

The ADC discharges the capacitor before each sample, opens the discharge switch, and closes the sampling switch at least 1 us before it converts. The settle bench opens the discharge switch 100 ns before the sampling switch closes. The discharged capacitor takes its charge from vout, which dips by 0.33 to 0.51 V and overshoots by 0.10 to 0.16 V. The capacitor is within 0.3 mV of its final value 0.38 to 0.64 us after the switch closes, slowest at ss_cold (main, settle).

- vout drives only the sampling input. A larger capacitor on vout has not been simulated.
- The trim pins are static. A code change moves vout by one step and needs the same settling.
- The supply rejection falls from about 70 dB at 1 kHz to a few dB at 1 MHz, because above the core loop's crossover near 60 kHz the loop no longer holds pgate to vdd, and the copy source's gate-source ripple reaches the string current. vdd should therefore be a quiet, filtered supply, or the ADC should sample away from the supply's switching edges.

![Settling after the sampling kick](settle.png)

## Start-up

The macro has its own start-up in the bias reference and in the core loop, so it needs no reset or enable. From vdd at 0 V on a 100 us ramp, the output is within 0.004 C of its final value 50 us after vdd reaches 1.62 V at every corner, and the core current is within 1 % by 15.4 us at ss_cold (main, startup). On a 1 us ramp the core current settles within 26.7 us at ss_cold, and the output error 50 us after 1.62 V is at most 0.015 C. On a 1 ms ramp the output is within 0.06 C 50 us after 1.62 V, while the supply is still rising (`make ramp-1ms`, `doc/crossings.rst`).

![Start-up on the 100 us ramp](startup.png)

| Corner | Bias settle, 100 us ramp | Core settle, 100 us ramp | Bias settle, 1 us ramp | Core settle, 1 us ramp | Run |
|---|---|---|---|---|---|
| tt | 0 us | 0 us | 7.0 us | 18.3 us | main, startup |
| ss_cold | 2.9 us | 15.4 us | 13.7 us | 26.7 us | main, startup |
| ff_hot | 0 us | 0 us | 7.8 us | 10.6 us | main, startup |

Settle times count from the moment vdd reaches 1.62 V, so 0 us means settled by then.

## Supply current over temperature

The current rises with temperature, as the core current beside it does. All figures are at code 16 from one DC sweep of the supply bench at each corner (own, supply), with the core current per branch beside them.

| Corner | vdd | -40 C | 27 C | 125 C | Largest | Core current at -40 / 27 / 125 C |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 25.19 uA | 31.21 uA | 38.96 uA | 38.96 uA | 1.585 / 1.994 / 2.523 uA |
| ss_cold | 1.62 V | 21.77 uA | 26.84 uA | 33.36 uA | 33.36 uA | 1.407 / 1.770 / 2.239 uA |
| ff_hot | 1.98 V | 30.58 uA | 38.17 uA | 48.02 uA | 48.02 uA | 1.834 / 2.308 / 2.922 uA |

## Supply rejection

The psrr bench applies a 1 V ac source behind the fixture's 10 Ohm supply resistance, with the sampling switch closed and the capacitor charged to vout. Rejection is the ripple on the vdd pin over the ripple on vout.

| Corner | 1 kHz | 100 kHz | 1 MHz | Least, 100 Hz to 10 MHz | Run |
|---|---|---|---|---|---|
| tt | 68.7 dB | 23.5 dB | 4.2 dB | 4.1 dB | own, psrr |
| ss_cold | 65.2 dB | 21.3 dB | 3.2 dB | 2.9 dB | own, psrr |
| ff_hot | 71.0 dB | 23.9 dB | 4.9 dB | 3.7 dB | own, psrr |

## Noise

The noise bench runs `.noise` on the voltage of the closed 2 pF sampling capacitor, which is what the ADC converts. It integrates from 1 Hz, below which the output's wander shows as drift between readings rather than noise, to 1 GHz, far above the pole of the switch and the capacitor near 20 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from `.noise` with the switch held closed.

| Corner | Noise | At 1.8 mV/K | Switch's own share | Run |
|---|---|---|---|---|
| tt | 411 uV rms | 228 mK rms | 28 uV rms | own, noise |
| ss_cold | 381 uV rms | 212 mK rms | 24 uV rms | own, noise |
| ff_hot | 479 uV rms | 266 mK rms | 35 uV rms | own, noise |

The switch's own share is the thermal noise of the ADC's sampling switch, which the total includes.

The spectrum at tt falls as 1/f from 38 uV/√Hz at 1 Hz to 1.4 uV/√Hz at 1 kHz, stays between 0.7 and 0.8 uV/√Hz up to about 100 kHz, near the core loop's crossover, and falls beyond it. About 74 % of the noise power comes from MOSFETs (tsm_core's input pair 27 %, the copy source 18 %, the rest of the core op-amp 12 %), 14 % from the thermal noise of the poly resistors (the op-amp's zero resistor 4.9 %, the R2 string 3.5 %, R1 and the base lift 3.4 %) and about 12 % from the pnp pair. MOSFET flicker noise is about 3 % of the power in this band. A single reading therefore carries about 0.23 C rms of noise. Averaging several conversions lowers it, which we have not simulated.

## Area

| Cell | Drawn size | Area | Source |
|---|---|---|---|
| tsm_core | 196.9 x 57.5 um | 11,314 um² | `layout/README.md` |

tsm_core holds the 5 x 5 pnp field (Q1 at the centre, Q8 around it, 16 dummies) and the core op-amp's input pair in its own guard ring. It passes DRC (the kit's KLayout deck and Magic), LVS (netgen) and extraction.

![tsm_core as drawn](tsm_core_layout.png)

## Not yet drawn

- tsm_bias, tsm_ptat, tsm_amp, tsm_mirror and tsm_follower are schematics only, with estimated wire loads, so the macro's outline, area and pin positions are not known yet.
- The top-level routing between the blocks is not drawn, so its capacitance and the vss return of the whole macro are estimates.
- Every figure above that involves more than tsm_core therefore rests on schematic blocks.

Open rows and unbuilt parts are listed in `signoff/pending`.

## Figures and plots

`make datasheet-runs` and `make plots` remake every figure and plot here. `doc/plots.py` draws the five PNGs from `build/plots` and from `build/gds/tsm_core.gds`.

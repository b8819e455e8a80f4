# sietempmonitor datasheet

sietempmonitor is a die-temperature sensor, a hard macro on SKY130 for a microcontroller. It gives the microcontroller's SAR ADC a buffered voltage proportional to absolute temperature, 1.8 mV/K after a one-point gain trim at 27 C, so 419.7 mV at -40 C, 540.3 mV at 27 C and 716.7 mV at 125 C. It runs from 1.62 to 1.98 V on 1.8 V devices only, draws 25 uA at the typical corner and at most 38.3 uA at the specification's corners, and powers down to a few nanoamps with en low.

A 1:8 pair of substrate pnp transistors develops delta-VBE, which a two-stage op-amp forces across R1. A third cascoded source stack, drawn in one array with the core's two, copies the core current into a res_high_po string, the trim pins select one of its 32 taps, a 10 pF capacitor filters the tap, and a two-stage follower drives the tap voltage into the ADC's 2 pF sampling input. Smaller capacitors on the op-amp's inputs, its first stage's output, the string's top and the follower's filtered well keep supply ripple from shifting the output.

Every figure here is a simulation in ngspice on the kit's models. The ci, own, main and plots runs simulate all six blocks extracted from their drawn layouts (capacitance only), and the macro's own configuration simulates the whole drawn macro with its top-level straps (section "Hard macro"). Runs outside these that name an earlier commit were made before every block was drawn, and say which blocks were. Each figure names its run and says whether it is before or after trim. A Verilog-A model of the macro is described in `doc/model.rst`.

## Block diagram

```
 vdd ──┬──────────────┬─────────────────────────┬──────────────────────┐
       │              │ pgate, pcas, pbias      │                      │ pbias
   tsm_bias       tsm_ptat: three           tsm_mirror: R2 string,   tsm_follower:
   beta           cascoded stacks (a, b,    32-tap tree mux ──vtap─► two-stage buffer,
   multiplier,    copy), base lift, R1 ──copy─►  10 pF to vss          class-A output ──► vout
   en inverter    ea │   base │   │ nb       ▲                                             │
       │          tsm_core: Q1, Q8,         trim4 .. trim0                             ▼
  en ──┤          op-amp input pair                                            ADC sampling input
       └────────► tsm_amp: rest of the core op-amp, core start-up ──► pgate      (2 pF, off-macro)
```

## Pins

| Pin | Direction | Description | Place on the bottom edge |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | met3, x = 239.64 to 247.64 um |
| vss | ground | ground and substrate | met3, x = 205.45 to 221.45 um |
| vout | analog output | 1.8 mV/K times absolute temperature after trim, drives the ADC's sampling input, at vss while en is low | met3, x = 397.92 to 402.12 um |
| en | digital input, 1.8 V | high runs the macro, low powers it down | met3, x = 451.33 to 452.53 um |
| trim4 .. trim0 | digital inputs, 1.8 V | binary gain trim code, trim4 the MSB, 16 is the untrimmed default | met2, 0.26 um wide, trim0 at x = 229.41 um and each next bit 1.38 um to the right |

The subcircuit's port order is `vdd vss vout en trim4 trim3 trim2 trim1 trim0`. en and the trim pins drive kit inverters and switch gates only, so they draw no static current. They must be held at vss or vdd.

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

Benches that sweep temperature cover -40 to 125 C at every corner. Min and max are over the three corners and Typ is tt, at code 16 and with en high unless the row says otherwise. The runs are:

- **ci**, `bash .ci/run` on a clean clone of commit 558a98a, the rows of `signoff/sietempmonitor.toml` at their corners. CI on commit 40c6707 gave the same figures.
- **own**, `make datasheet-runs`, the noise, supply, code_step and ground benches of `bench/datasheet.toml` at the three corners, on commit c729fdf.
- **main**, `make datasheet-runs`, the main configuration's benches other than trim and powerdown, at their rows' corners, on commit c729fdf.
- **plots**, `make plots`, the runs behind the plots, at tt, on commit 558a98a.

Every run here simulates all six blocks extracted from their drawn layouts (capacitance only) under the schematic top netlist, so the top cell's own straps are left out (section "Hard macro"). Runs outside CI that name an earlier commit were made on earlier views, which they name.

| Parameter | Conditions | Min | Typ | Max | Unit | Trim state | Run |
|---|---|---|---|---|---|---|---|
| Output slope | best fit over -40 to 125 C | 1.8000 | 1.8015 | 1.8017 | mV/K | before trim | main, ptat |
| Output at 27 C | | 539.4 | 540.3 | 541.0 | mV | before trim | main, ptat |
| Nonlinearity | largest deviation from the best-fit line | 0.092 | 0.109 | 0.110 | C | before trim | main, ptat |
| Error after trim | mean ± 3 sigma of 30 mismatch samples, -40 to 125 C | -3.09 | -2.88 / +3.18 | +3.72 | C | after trim | ci, trim |
| Span, -40 to 125 C | smallest of 30 samples | 0.2920 | 0.2920 | | V | after trim | ci, trim |
| Trim law error | each code's output over code 16's against the law | 0.0038 | 0.0045 | 0.0048 | steps | all 32 codes | main, codes |
| Line sensitivity | 1.62 to 1.98 V at 27 C | 0.015 | 0.041 | 0.074 | mV/V | before trim | main, line |
| Supply current | 27 C | 21.4 | 25.0 | 30.5 | uA | | own, supply |
| Supply current | largest over -40 to 125 C | 26.6 | 31.1 | 38.3 | uA | | own, supply |
| Supply current, en low | mean over the last 10 us of 38 us low | 0.0025 | 0.0038 | 0.055 | uA | | ci, powerdown |
| Output, en low | largest over the last 10 us of 38 us low | 0.0000 | 0.0000 | 0.024 | mV | | ci, powerdown |
| Wake-up time | en rising to vout within 0.5 C of its final value | 20.0 | 26.4 | 26.4 | us | before trim | ci, powerdown |
| Core current | 27 C, per branch | 1.771 | 1.993 | 2.305 | uA | | own, supply |
| Settling error | 1 us after the discharged 2 pF is connected | 0.0613 | 0.0651 | 0.0696 | mV | before trim | main, settle |
| Trim code step | 16 to 17, settled within 0.3 mV | 7.2 | 7.8 | 8.4 | us | | own, code_step |
| Start-up error | 50 us after vdd reaches 1.62 V, 100 us ramp | 0.0000 | 0.0017 | 0.0124 | C | before trim | main, startup |
| Start-up error | 50 us after vdd reaches 1.62 V, 1 us ramp | 0.0021 | 0.0065 | 0.0194 | C | before trim | main, startup |
| Core loop phase margin | | 65.0 | 71.8 | 79.0 | deg | | main, core_loop |
| Follower phase margin | sampling load connected, at the corner's own vtap | 59.8 | 66.0 | 71.3 | deg | | main, follower_loop |
| Supply rejection | 1 kHz | 66.8 | 71.0 | 73.1 | dB | before trim | main, psrr |
| Supply rejection | 1 MHz | 40.2 | 42.8 | 45.3 | dB | before trim | main, psrr |
| Supply rejection | least over 100 Hz to 100 MHz | 24.3 | 25.6 | 25.6 | dB | before trim | main, psrr |
| Output shift under supply ripple | 100 mV peak-to-peak at 1 to 30 MHz, largest magnitude of the sample's mean | 0.19 | 0.19 | 0.23 | mV | before trim | main, ripple |
| Supply step recovery | 100 mV in 100 ns and back, sample within 0.5 C of its settled value, longer edge | 7.79 | 8.15 | 8.15 | us | before trim | main, step |
| Supply step ring | largest excursion of the sample from its settled value | 2.53 | 2.53 | 2.96 | mV | before trim | main, step |
| Ground ripple to the sample | vss against the ADC's ground, vdd quiet, 1 MHz | +0.27 | +0.46 | +0.67 | dB | before trim | own, ground |
| Ground ripple to the sample | the same, largest over 100 Hz to 100 MHz | +1.14 | +1.44 | +1.76 | dB | before trim | own, ground |
| Output noise | on the sampling capacitor, 1 Hz to 1 GHz, estimate from .noise | 228 | 257 | 294 | uV rms | before trim | own, noise |
| Output noise | the same, at 1.8 mV/K | 127 | 143 | 164 | mK rms | before trim | own, noise |
| Noise of a mean | 16 readings 2.2 us apart, estimate from .noise | 144 | 148 | 150 | uV rms | before trim | own, noise |
| Noise of a mean | 64 readings 2.2 us apart, estimate from .noise | 115 | 118 | 118 | uV rms | before trim | own, noise |
| Model against transistors | largest difference over -40 to 125 C at code 16 | | 0.101 | | mV | before trim | ci, model |

The specification bounds the supply current at 40 uA, and the project holds it there at every corner from the start-up bench's transient (row supply_current_corners). At the crossing of slow devices, 1.62 V and 125 C with low resistors the macro draws 41.3 uA, and with typical devices at 1.8 V, 125 C and low resistors 39.7 uA (`doc/crossings.rst`, all six blocks extracted).

## Transfer function and trim

The op-amp holds the two emitter branches at equal voltage, so the core current is delta-VBE of the 1:8 pair over R1. The copy drives the same current into the string, and the selected tap gives vtap = (R_tap / R1) delta-VBE. Tap k is 234 + k string units, so code k sets a gain of

    gain(k) = 1 + 0.004 (k - 16)

relative to code 16, from 0.936 at code 0 to 1.060 at code 31. The trim law error in the table is the largest departure of any code from this law, in steps of 0.004.

![Output against temperature at codes 0, 16 and 31](transfer.png)

R1 is 24.875 of the string's own 1.41/3.5 units with a short n+ diffusion segment in series. The units make the tap ratio free of temperature coefficient whatever the model of the resistor's head. The n+ segment rises faster than the units, so the gain falls slightly with temperature and cancels most of delta-VBE's growth beyond PTAT.

### Trim procedure

The production trim is `sietempmonitor.trim.trim_code`. The part runs at a known code, 16 by default.

1. Wait for the wake-up time after en rises, or for the start-up after vdd rises (below).
2. Read vout 16 or more times at a known temperature, 27 C in the figures here. 64 readings are advised.
3. `trim_code` takes the mean. It refuses a set whose spread is more than twice the noise of a reading, which shows ripple or a fault, and a set whose first and last quarters differ by more than that noise allows, which shows an output still settling. The noise of a reading is the root sum of squares of the macro's 0.35 mV rms and the converter's own noise, which the caller passes.
4. It divides the mean by gain(code) to get the untrimmed output and compares it with 1.8 mV/K times the absolute temperature. The wanted code is 16 + (target / untrimmed - 1) / 0.004, rounded to the nearest integer, with a fraction of exactly one half rounded towards 16.
5. A mean that needs a code outside 0 to 31, a mean that is not positive, or a temperature outside -40 to 125 C is refused.
6. The code goes on trim4 .. trim0 and stays there.

One reading carries 0.23 to 0.29 mV rms of the macro's noise (own, noise), up to 0.14 of a trim step. A single reading would lock that in as a gain error of up to 0.17 C rms at the trim temperature. The noise is correlated from one reading to the next, so averaging helps less than the root of the count. At the ADC's rate of one reading every 2.2 us, the mean of 16 readings keeps 144 to 150 uV rms and the mean of 64 keeps 115 to 118 uV rms (own, noise). That is 83 and 66 mK rms at the trim temperature at worst, and 0.11 and 0.09 C rms at 125 C after trim, where a gain error grows as 398 / 300. The converter's own noise adds to these figures, divided by the root of the count where it is white.

The macro's figure of 0.35 mV rms in `trim_code` lies about 19 % above the largest corner's 0.294 mV (ff_hot, own), and 15 % above the 0.303 mV that the same bench gave before the ripple filters (commit 5bdc1f4). At the seven crossings of `bench/crossings.toml`, with the swept ones at -40 and 125 C, the noise bench gives at most 0.289 mV (scratch `signoff sim` runs on commit 81fdd6f). The converter's noise (`adc_noise_v`) adds to the macro's as a root sum of squares. The microcontroller's converter is not part of this design, so its default is zero, which keeps the refusal as tight as the macro's noise alone. Pass the converter's own figure with its quantisation (0.13 mV rms for 12 bits over 1.8 V), or a good part's set may be refused.

A trim step is 0.4 % of the output, about 1.2 C at 300 K, so the quantisation alone leaves up to ±0.6 C at the trim temperature.

![Error after trim, nominal part and 30 mismatch samples](trim_error.png)

| Corner | Mean - 3 sigma | Mean + 3 sigma | Smallest span | Run |
|---|---|---|---|---|
| tt | -2.88 C | +3.18 C | 0.2920 V | ci, trim |
| ss_cold | -2.60 C | +3.38 C | 0.2922 V | ci, trim |
| ff_hot | -3.09 C | +3.72 C | 0.2927 V | ci, trim |

All are after the one-point trim at 27 C, over 30 mismatch samples at CI's seed, with all six blocks extracted. The specification asks for ±4.0 C and sets a stretch goal of ±2.5 C, which these samples miss at every corner, by up to 1.22 C at ff_hot. On 200 samples at seed 2 (`make trim-200` on commit 558a98a, all six blocks extracted) the same circuit gives +2.96 / -2.51 C at ff_hot and +3.03 / -2.81 C at ss_cold, and no sample of the 400 lies beyond 2.5 C. With four blocks drawn (commit 7b6ba3e) the 200 samples gave +3.07 / -2.52 C and +2.93 / -2.84 C. CI's 30 samples at ff_hot drew more of the trim's quantisation than the 200 did, and a sigma from 30 samples is uncertain by about 13 %. `doc/mismatch.rst` attributes the spread by block on the earlier R1 and again at ff_hot on the circuit built now, and the model's yield prediction in `doc/model.rst` was not rerun on the R1 built here (`signoff/pending`).

### Under each description of the resistor

The kit describes res_high_po three ways: the combined models that every bench loads, and the classic library's scalable model and fixed-width models, which give the resistor's head a temperature coefficient or a different value. `make descriptions` reruns ptat and the nominal trim (`--samples 0`) under each at the three corners. The table is that target on commit 12aca4d, all six blocks extracted. Nonlinearity is before trim. The nominal error is after the quantised one-point trim at 27 C, and the ideal error after a trim to the exact fractional code, both worst over -40 to 125 C.

| Description | Corner | Slope | Nonlinearity | Nominal error after trim | Ideal error after trim |
|---|---|---|---|---|---|
| combined | tt | 1.8015 mV/K | 0.109 C | +0.18 C | +0.18 C |
| combined | ss_cold | 1.8017 mV/K | 0.110 C | +0.62 C | +0.20 C |
| combined | ff_hot | 1.8000 mV/K | 0.092 C | -0.49 C | +0.20 C |
| classic scalable | tt | 1.8011 mV/K | 0.143 C | +0.14 C | +0.24 C |
| classic scalable | ss_cold | 1.8013 mV/K | 0.144 C | +0.58 C | +0.25 C |
| classic scalable | ff_hot | 1.7998 mV/K | 0.126 C | -0.51 C | +0.26 C |
| classic fixed-width | tt | 1.8005 mV/K | 0.100 C | +0.18 C | +0.14 C |
| classic fixed-width | ss_cold | 1.8008 mV/K | 0.097 C | not finished | not finished |
| classic fixed-width | ff_hot | 1.7990 mV/K | 0.089 C | -0.57 C | +0.17 C |

The trim under the fixed-width models at ss_cold read its part at 27 C and then had not finished its sweep after 30 minutes. Those models give a unit's resistance as a polynomial in its own voltage, which overflows in Newton steps far from the solution, and the drawn tsm_bias and tsm_follower now bring 26 units of 0.69 um under them. On the schematic blocks with the extracted core (commit 3f58f66) the same run trimmed the nominal part to code 15 and left -0.94 C, with +0.28 C after the ideal trim.

Every other nominal part trims to code 16. The descriptions agree within 0.1 C on the ideal error and 0.05 C on the nonlinearity at each corner, against up to 0.55 C between descriptions on the earlier R1 (finding 21 of `doc/design_review.rst`). The project's goal of ±0.3 C of nominal error is met by the ideal trim under every description and missed by the quantised trim at ss_cold and ff_hot. Under the combined models the nominal part's reading at 27 C sits 0.36 and 0.40 of a step from code 16's (541.0 and 539.4 mV against 540.3 mV), and the three corners' readings span 0.76 of a step, so no centring puts all three within 0.3 C of a code.

## Power-down

en low powers the macro down. The reference's bias lines are parked (nbias at vss, pbias and pcas at vdd), the core op-amp's gate, load and tail nodes are parked, both start-ups are held off, and vout is pulled to vss. vtap, ea, nb and the pnp base get no switch, since leakage there would be an error at the output. en is inverted inside tsm_bias for the follower and again inside tsm_amp, and neither inverter draws static current.

| Corner | Supply current, en low | vout, en low | Wake-up, steady supply | Core settled | Wake-up after a 200 ns pulse | Run |
|---|---|---|---|---|---|---|
| tt | 3.8 nA | under 0.05 uV | 26.4 us | 16.7 us | 33.9 us | ci, powerdown |
| ss_cold | 2.5 nA | 0.1 uV | 20.7 us | 18.4 us | 42.5 us | ci, powerdown |
| ff_hot | 55 nA | 24 uV | 20.0 us | 12.2 us | 23.8 us | ci, powerdown |

The wake-up time runs from en rising to vout staying within 0.5 C of its final value, and the core settles when its current stays within 1 %. After an en low pulse, the core's nodes have not all discharged, and the loop overshoots before it settles. `make enable-pulse` sweeps the pulse from 50 ns to 20 us. The table below is that target on commit 558a98a, with all six blocks extracted.

| Corner | 50 ns | 200 ns | 1 us | 5 us | 20 us |
|---|---|---|---|---|---|
| ss_cold | 29.1 us | 42.5 us | 43.0 us | 36.1 us | 22.0 us |
| ff_hot | 21.5 us | 23.8 us | 23.0 us | 18.9 us | 20.3 us |

The core settles within 26.3 us in every case, and every run ends within 0.0003 C of the live operating point. The wake_core_settle row's 25 us judges the steady supply only, and the pulses of 200 ns and 1 us at ss_cold take 25.7 and 26.3 us. 50 us after en rises, every pulse leaves the output within 0.13 C. With only tsm_core, tsm_ptat, tsm_amp and tsm_mirror drawn (commit 3f58f66) the longest wake-up was 39.6 us and the core settled within 24.0 us. At the 125 C crossings (`make off-current-crossings` on commit 12aca4d, all six blocks extracted) the off current is 28 nA at ss and 1.62 V, 54 nA at ff and 1.62 V, and 28 nA at ss, 1.62 V with low resistors, and the steady wake-up takes up to 34.2 us.

**Take no reading for 45 us after en rises. This holds at the lock's three corners. After a short en low pulse (200 ns to 1 us) at 1.62 V with slow devices and high resistors, at 27 C and at 125 C, and on skewed dies there, a reading at 45 us falls outside the 0.5 C band.** With slow devices, 1.62 V and high resistors the reference's current is lowest, so the loop's recovery from the overshoot after a pulse is slowest. At the lock's corners the longest wake-up recorded is 43.0 us, at ss_cold after a 1 us pulse, so the wait keeps 2 us of margin there. A reading taken earlier is plausible and wrong, since vout passes through the valid range while it settles. The trim procedure refuses a set that still drifts, but the microcontroller's own readings rely on the wait.

en may change during the supply ramp. With en low from 50 to 80 us of a 100 us ramp, the output ends within 0.0002 C of the live operating point at every corner (ci, powerdown).

## Application circuit

```
                 sietempmonitor                          ADC sampling input
            ┌─────────────────────┐
 vdd ───────┤ vdd            vout ├───────┬──── switch ────┬──────── to the converter
            │                     │       │   (sample)     │
 enable ────┤ en                  │       │              2 pF ═══  discharge switch
 code ──/5──┤ trim4 .. trim0      │       │                │           to vss
            │                 vss ├─┐     └ no other load  ┴
            └─────────────────────┘ ┴
```

The benches load vout with the ADC's input as `bench/adc_input.spice` draws it. That cell is part of the benches, not of the macro.

| Element | Device |
|---|---|
| Sampling switch | nfet_01v8 0.5/0.15 in parallel with pfet_01v8 1/0.15, driven by kit inverters |
| Sampling capacitor | cap_mim_m3_1 31.5 x 31.5 um, 2 pF |
| Discharge switch | nfet_01v8 1/0.15 to vss |

The ADC discharges the capacitor before each sample, opens the discharge switch, and closes the sampling switch at least 1 us before it converts. The settle bench opens the discharge switch 100 ns before the sampling switch closes. 1 us after the switch closes the capacitor is within 0.070 mV of its final value at every corner (main, settle).

- vout drives only the sampling input. A larger capacitor on vout has not been simulated.
- The trim pins are static. A code step of one moves vout by 1.7 to 2.9 mV, which settles within 0.3 mV in 7.2 to 8.4 us, set by the vtap capacitor's time constant (own, code_step).

![Settling after the sampling kick](settle.png)

## Ground and integration

vout is single-ended on vss. The string's bottom and the vtap capacitor return to vss, so the output is referred to the macro's vss and not to the ADC's ground. Any voltage between the two pins' grounds reaches the sample one to one, and 1 mV of offset or bounce between them is 1 / 1.8 = 0.56 C of error.

- Join vss to the ADC's reference ground at one point, and let no other block's current flow in the path between that point and the vss pin.
- The macro's own supply current, 17 to 38 uA over the corners and temperatures (own, supply), returns through vss. A path of R shared with the ADC's ground adds that current times R to the reading, 0.38 mV (0.21 C) for 10 Ohm at ff_hot and 125 C, and it changes with temperature as the current does.
- Ground bounce locked to the ADC's clock aliases to a fixed offset that averaging does not remove.

The ground bench drives the ADC's ground 1 V ac against the macro's vss, which stays on the bench's ground node with the substrate, and reads the sample on the closed 2 pF against the ADC's ground. With vdd quiet, the supply source moves with the ADC's ground, so the macro also sees the ripple between its own vdd and vss. With vdd and vss together, the macro's supply moves with its vss. The trim pins keep their levels against vss and en follows the supply, as in every bench. The gain is from the ripple between the grounds to the sample, code 16.

| Corner | Case | 1 kHz | 1 MHz | 10 MHz | Largest, 100 Hz to 100 MHz | Run |
|---|---|---|---|---|---|---|
| tt | vdd quiet | 0.00 dB | +0.46 dB | -8.04 dB | +1.44 dB at 2.5 MHz | own, ground |
| ss_cold | vdd quiet | 0.00 dB | +0.67 dB | -10.77 dB | +1.14 dB at 1.8 MHz | own, ground |
| ff_hot | vdd quiet | 0.00 dB | +0.27 dB | -5.63 dB | +1.76 dB at 3.5 MHz | own, ground |
| tt | vdd with vss | 0.00 dB | +0.50 dB | -7.96 dB | +1.48 dB at 2.5 MHz | own, ground |
| ss_cold | vdd with vss | 0.00 dB | +0.71 dB | -10.65 dB | +1.21 dB at 2.0 MHz | own, ground |
| ff_hot | vdd with vss | 0.00 dB | +0.31 dB | -5.58 dB | +1.79 dB at 3.5 MHz | own, ground |

Up to 100 kHz the sample follows vss within 0.01 dB when vdd moves with it, and within 0.32 dB with vdd quiet, where the macro's supply rejection adds its share (scratch runs of the same deck with 100 kHz added, on commit 81fdd6f). Near the follower's closed-loop bandwidth, 2 to 4 MHz, it follows with up to 1.8 dB of peaking, so 1 mV of ground ripple there puts up to 1.23 mV (0.68 C) on the sample. Above that the 2 pF holds the sample to the ADC's ground, 5.6 to 10.8 dB down at 10 MHz. The macro rejects no ground ripple below 10 MHz, so the joint above is the only remedy. The two cases differ by 0.04 dB or less at 1 MHz, since the macro rejects the 1 V that the first case also puts between vdd and vss by 40 dB or more there.

## Supply rejection

Supply ripple reaches the output mainly through vtap. The tap is fed from the string and the tree's switches, about 300 kOhm at tt and up to 510 kOhm at ss, 125 C and 1.62 V, and the follower's input device couples ripple into it through its channel and its well. A 10 pF capacitor from vtap to vss shunts it, with a pole near 50 kHz. The core loop holds the core current against ripple up to its crossover near 60 kHz. The follower's input pair sits in a well fed from vdd through about 190 kOhm and 2 pF, which holds the well still against vss above about 0.4 MHz. With the well on vdd, ripple above the follower's loop bandwidth went straight to its output stage, and the rejection fell to 5 to 7 dB at 100 MHz (`doc/failures.rst`).

The psrr bench applies a 1 V ac source behind the fixture's 10 Ohm supply resistance, with the sampling switch closed and the capacitor charged to vout. Rejection is the ripple on the vdd pin over the ripple on vout, from 100 Hz to 100 MHz. The rows supply_rejection_1mhz and supply_rejection_least hold it at every corner.

| Corner | 1 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | Least, 100 Hz to 100 MHz | Run |
|---|---|---|---|---|---|---|---|
| tt | 71.0 dB | 28.1 dB | 42.8 dB | 39.8 dB | 34.3 dB | 25.6 dB | main, psrr |
| ss_cold | 66.8 dB | 27.2 dB | 45.3 dB | 39.2 dB | 32.4 dB | 24.3 dB | main, psrr |
| ff_hot | 73.1 dB | 27.7 dB | 40.2 dB | 38.8 dB | 35.0 dB | 25.2 dB | main, psrr |

On commit ab1caa0 the least rejection lay near 160 to 180 kHz at every corner, between vtap's pole and the core loop's crossover. At 100 kHz the rejection at vtap is within 0.1 dB of these figures, so there the ripple on vout is the ripple on vtap. 100 mV of ripple at 1 MHz leaves under 1 mV peak-to-peak on vout, so the ADC should sample away from a switching supply's edges or the readings should be averaged. At the crossings of the specification's ranges the least rejection is at least 23.6 dB (`doc/crossings.rst`, not rerun on the drawn blocks). On the whole extracted macro, with the top cell's straps, the rejection at 10 MHz is about 4 dB lower and at 100 MHz 4 to 6 dB higher (section "Hard macro").

### Output shift under ripple

Ripple also rectifies into a fixed shift of the output, which averaging does not remove. The ripple bench puts 100 mV peak-to-peak of sine on the supply behind the fixture's 10 Ohm, with the ADC's switch closed on the ADC's own quiet supply. It takes the mean of the held sample over the last 2 us of a 40 us run and subtracts the same mean from the run without ripple. The row ripple_shift holds the largest magnitude over the five frequencies at 0.9 mV (0.5 C) at every corner. The figures are before trim at code 16, from the main run.

| Corner | 1 MHz | 3 MHz | 10 MHz | 20 MHz | 30 MHz | Run |
|---|---|---|---|---|---|---|
| tt | -0.072 mV | -0.135 mV | -0.172 mV | -0.189 mV | -0.191 mV | main, ripple |
| ss_cold | -0.085 mV | -0.148 mV | -0.207 mV | -0.230 mV | -0.229 mV | main, ripple |
| ff_hot | -0.077 mV | -0.170 mV | -0.189 mV | -0.196 mV | -0.196 mV | main, ripple |

The shift reads as a lower temperature, at most 0.13 C. Nearly all of it is a fall of the core current, by 0.03 to 0.06 % at 30 MHz, since Q1's emitter and the op-amp still rectify a little of the ripple. The follower adds under 0.01 mV. In a scratch run at ss_cold and 20 MHz on commit ab1caa0, the last two 2 us windows of the 40 us differed by 3 uV, so the figures are settled within about 0.01 mV. On the whole extracted macro, with the top cell's straps, the largest shift is 0.27 to 0.33 mV (`layout/README.md`). At ss, 125 C and 1.62 V with resistors high the shift is at most 0.11 mV (`doc/crossings.rst`). Before the ripple filters it reached -2.64 mV at ss_cold and 30 MHz (`doc/failures.rst`).

### Supply step

A load step elsewhere on the microcontroller can move vdd faster than the macro's loops follow. The step bench moves the supply source by 100 mV in 100 ns while the ADC samples with its switch closed on its own quiet supply, and after 40 us moves it back. The step goes from the corner's supply towards the middle of the range, up from 1.62 V at ss_cold, down from 1.98 V at ff_hot and down from 1.8 V at tt, so every corner sees a rise and a fall of 100 mV without leaving 1.62 to 1.98 V. A step up from 1.98 V or down from 1.62 V would leave the range. Recovery runs from the middle of the edge until the sample stays within 0.5 C (0.9 mV) of the live operating point at the new supply. The row supply_step_recovery holds the longer of the two recoveries to 10 us at every corner.

| Corner | Supply | Recovery, rise | Ring, rise | Recovery, fall | Ring, fall | Run |
|---|---|---|---|---|---|---|
| tt | 1.8 to 1.7 V and back | 8.15 us | +1.76 / -2.53 mV | 7.60 us | +1.67 / -1.51 mV | main, step |
| ss_cold | 1.62 to 1.72 V and back | 8.13 us | +2.10 / -2.96 mV | 7.66 us | +1.74 / -1.89 mV | main, step |
| ff_hot | 1.98 to 1.88 V and back | 7.79 us | +1.58 / -2.62 mV | 7.38 us | +2.04 / -1.35 mV | main, step |

The ring is the sample's largest excursion above and below its settled value after the edge, before trim at code 16. A 100 mV step therefore moves the sample by up to 3.0 mV (1.6 C) for a few microseconds. Before the ripple filters, on commit 81fdd6f, the same bench gave up to 4.8 mV and 7.67 us, and with only tsm_core drawn, on commit 3f58f66, up to 2.5 mV and 7.51 us. Readings taken within 9 us of such a step should be discarded. On those earlier records, `trim_code` refused a set of 16 readings 2.2 us apart that held the ring's peak, but a set that held only the tail could pass with its mean up to 0.33 mV (0.18 C) off, at ss_cold (noiseless sets started every 0.1 us from 35 us before each edge to 10 us after it). That scan was not repeated with the filters.

## Start-up

The macro has its own start-up in the bias reference and in the core loop. With en tied high it runs from vdd alone. From vdd at 0 V on a 100 us ramp, the output is within 0.013 C of its final value 50 us after vdd reaches 1.62 V at every corner, and the core current is within 1 % by 11.8 us at ss_cold (main, startup). On a 1 us ramp the core current settles within 15.5 us at ss_cold, and the output error 50 us after 1.62 V is at most 0.020 C. The plot below is from the plots run.

![Start-up on the 100 us ramp](startup.png)

| Corner | Bias settle, 100 us ramp | Core settle, 100 us ramp | Bias settle, 1 us ramp | Core settle, 1 us ramp | Run |
|---|---|---|---|---|---|
| tt | 0 us | 0 us | 7.7 us | 12.1 us | main, startup |
| ss_cold | 4.0 us | 11.8 us | 10.6 us | 15.5 us | main, startup |
| ff_hot | 0 us | 0 us | 4.2 us | 10.6 us | main, startup |

Settle times count from the moment vdd reaches 1.62 V, so 0 us means settled by then.

With all six blocks extracted the core settles by 11.8 us at ss_cold on the 100 us ramp. With tsm_core, tsm_ptat, tsm_amp and tsm_mirror extracted it settled by 6.7 us (CI on commit b6befde), with any one of the last three extracted alone by 12.9 to 14.8 us, and with all six blocks from their schematics by 15.0 us (scratch copies of the configuration, the same bench and corner). At ss_cold on the 100 us ramp the core current overshoots and dips near 12 us to within a few thousandths of the 1 % line, so whether the dip crosses it decides between about 7 and 12 us (`layout/README.md`, section tsm_bias). The figure moves by several microseconds with small changes of the loop's capacitances, so we design against the slowest of them, 15.0 us, under the 25 us of the project's row.

## Supply current over temperature

The current rises with temperature, as the core current beside it does. All figures are at code 16 from one DC sweep of the supply bench at each corner (own, supply), with the core current per branch beside them.

| Corner | vdd | -40 C | 27 C | 125 C | Largest | Core current at -40 / 27 / 125 C |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 20.18 uA | 24.95 uA | 31.11 uA | 31.11 uA | 1.585 / 1.993 / 2.523 uA |
| ss_cold | 1.62 V | 17.39 uA | 21.43 uA | 26.62 uA | 26.62 uA | 1.409 / 1.771 / 2.241 uA |
| ff_hot | 1.98 V | 24.51 uA | 30.51 uA | 38.29 uA | 38.29 uA | 1.832 / 2.305 / 2.918 uA |

The follower runs on 9.5 units of the reference's bias current, 2.5 in its tail and 7 in its output stage, which keeps 38.3 uA at ff_hot under the 40 uA of the specification with 1.7 uA to spare.

## Noise

The noise bench runs `.noise` on the voltage of the closed 2 pF sampling capacitor, which is what the ADC converts. It integrates from 1 Hz, below which the output's wander shows as drift between readings rather than noise, to 1 GHz, far above the pole of the switch and the capacitor near 20 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from `.noise` with the switch held closed.

| Corner | Noise | At 1.8 mV/K | Switch's own share | Run |
|---|---|---|---|---|
| tt | 257 uV rms | 143 mK rms | 25 uV rms | own, noise |
| ss_cold | 228 uV rms | 127 mK rms | 21 uV rms | own, noise |
| ff_hot | 294 uV rms | 164 mK rms | 32 uV rms | own, noise |

The switch's own share is the thermal noise of the ADC's sampling switch, which the total includes. Before the ripple filters (own run on commit 5bdc1f4) the totals were 263, 233 and 303 uV rms, and with only tsm_core drawn (commit 3f58f66) 260, 231 and 299 uV rms.

On commit 3f58f66 the spectrum at tt fell as 1/f from 38 uV/√Hz at 1 Hz to 1.4 uV/√Hz at 1 kHz, and from 0.8 uV/√Hz at 10 kHz it fell with the vtap capacitor's pole to 0.05 uV/√Hz at 1 MHz. On that run about 66 % of the noise power came from MOSFETs, 25 % from the pnp pair and 10 % from the poly resistors. The follower's devices and its zero resistor, which the vtap capacitor does not filter, gave about 27 %, and MOSFET flicker noise about 3 % of the power in this band. The split was not redone on the drawn blocks.

### Mean of several readings

Most of the noise lies below the vtap pole near 50 kHz, so readings a few microseconds apart are correlated and their mean keeps more than the root of the count would leave. The noise bench writes the output spectrum S(f), in V/√Hz, and `sietempmonitor.measure.averaged_noise` weights it by the sampling pattern. The variance of the mean of N readings spaced T apart is the integral of S(f)² |sin(π f N T) / (N sin(π f T))|² over 1 Hz to 1 GHz. The figures below take T = 2.2 us, one reading every 2.2 us, about 455 thousand readings a second. ngspice has no periodic noise analysis, so these too are estimates from `.noise`, with the switch held closed and the readings taken as instants of one stationary output.

| Corner | One reading | Mean of 16 | Mean of 64 | Mean of 16 at 1.8 mV/K | Mean of 64 at 1.8 mV/K | Run |
|---|---|---|---|---|---|---|
| tt | 257 uV rms | 148 uV rms | 118 uV rms | 82 mK rms | 66 mK rms | own, noise |
| ss_cold | 228 uV rms | 144 uV rms | 118 uV rms | 80 mK rms | 66 mK rms | own, noise |
| ff_hot | 294 uV rms | 150 uV rms | 115 uV rms | 83 mK rms | 64 mK rms | own, noise |

The single reading from the weighted spectrum agrees with the bench's own integral within 0.1 uV. At tt about half of the mean of 16's variance lies below 1 kHz and three quarters of the mean of 64's, which no burst of readings a few hundred microseconds long removes. The band starts at 1 Hz, so flicker noise below 1 Hz is left out and shows as a slow wander between sets. At the crossings (scratch runs on commit 81fdd6f) the mean of 16 reaches 173 uV rms and the mean of 64 147 uV rms, both at ff, 1.98 V, -40 C with resistors high.

## Hard macro

The macro is one cell, sietempmonitor, of 543.0 x 253.7 um (137,757 um²), with every pin on its bottom edge at the places in the pins table. `make gds lef` writes its GDS, `build/gds/sietempmonitor.gds`, and its LEF abstract, `build/lef/sietempmonitor.lef`, where every shape but the pins lies under obstructions on each layer. Neither is committed. The LEF's pins are metal pieces at the edge, vdd and vss marked as power and ground. The top cell uses metal up to met4 and leaves met5 free over the whole macro.

| Cell | Drawn size | Area | Source |
|---|---|---|---|
| sietempmonitor, the whole macro | 543.0 x 253.7 um | 137,757 um² | `layout/README.md` |
| tsm_core | 196.9 x 57.5 um | 11,314 um² | `layout/README.md` |
| tsm_ptat | 306.3 x 130.2 um | 39,875 um² | `layout/README.md` |
| tsm_amp | 220.2 x 93.2 um | 20,527 um² | `layout/README.md` |
| tsm_mirror | 107.5 x 75.0 um | 8,059 um² | `layout/README.md` |
| tsm_bias | 147.6 x 42.5 um | 6,267 um² | `layout/README.md` |
| tsm_follower | 102.0 x 67.9 um | 6,930 um² | `layout/README.md` |

tsm_core holds the 5 x 5 pnp field (Q1 at the centre, Q8 around it, 16 dummies) and the core op-amp's input pair in its own guard ring. tsm_ptat holds the three source stacks in one common-centroid array, R1 with its n+ segment, the base lift and the 2 pF capacitors on the op-amp's inputs. tsm_amp holds the op-amp's load quad, second stage, start-up and power-down, and its Miller and ripple capacitors. tsm_mirror holds the serpentine string, the tap tree, the five trim inverters and the vtap and string-top capacitors over them. tsm_bias holds the beta multiplier's 4:1 array, its degeneration units, the cascode gate generators and the start-up. tsm_follower holds the lvt input pair in its filtered well, the mirror load, the output stage and its Miller and well capacitors. Each passes DRC (the kit's KLayout deck and Magic), LVS (netgen) and extraction in its own configuration, and the whole macro passes them with the LEF check in `signoff/sietempmonitor_macro.toml` (`layout/README.md`).

![sietempmonitor as drawn](sietempmonitor_layout.png)

The vss pin feeds four straps that meet only at the pin: tsm_core's pnp collectors, the string's bottom with the vtap capacitor, the follower, and the other blocks. Join vss to the ADC's reference ground at one point (section "Ground and integration").

The main configuration simulates the six blocks' extractions under the schematic top netlist, so its figures leave out the top cell's own straps, which add capacitance only: at most 80 fF on a net, on pbias. On the whole extracted macro the slope and nonlinearity are the same to five digits, the rejection at 10 MHz is about 4 dB lower and at 100 MHz 4 to 6 dB higher, and the output shift under ripple rises by 0.07 to 0.10 mV (`layout/README.md`, section "The top cell"). `signoff/sietempmonitor_macro.toml` holds the slope and nonlinearity at tt and the two supply rejection rows at every corner on the whole macro.

Open rows and unbuilt parts are listed in `signoff/pending`.

## Figures and plots

`make datasheet-runs`, `make enable-pulse`, `make off-current-crossings`, `make descriptions` and `make plots` remake every figure and plot here. `doc/plots.py` draws the five PNGs from `build/plots` and from `build/gds/sietempmonitor.gds`, and `make layout-plot` redraws the macro's picture alone.

Design review findings
======================

The plan was reviewed before any circuit existed. The table keeps each finding that changed it, with the run that now covers it. Benches are those of ``signoff/sietempmonitor.toml``; "every corner" means tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pfet_01v8 load puts the core op-amp's first-stage output below the pair's sources at ss, -40 C, 1.62 V, so delta-VBE is no longer forced.
     - serious
     - Load and second stage are pfet_01v8_lvt. The pair runs at W/L 24 a side in weak inversion to keep its VGS low.
     - ptat at every corner and line at every corner print ``opamp_margin_mv``, the smallest Vds - Vdsat of the op-amp's devices. line also prints ``opamp_margin_low_mv`` at its 1.62 V end.
   * - 2
     - A pfet_01v8 follower pair leaves its tail 0 to 80 mV at ss, -40 C, 1.62 V with vtap at 0.42 V.
     - serious
     - pfet_01v8_lvt pair of 240 um2 a device.
     - settle and follower_loop at every corner. The crossing ss, 125 C, 1.62 V is listed in ``signoff/pending`` until it is recorded.
   * - 3
     - Mismatch of the core sources acts as an offset multiplied by 1/ln 8 + Rlift/R1, so it does not trim out.
     - serious
     - Sources of 4800 um2 each at Vov near 0.3 V. The lift first sat in both branches at 66 kOhm (multiplier 2.9). It now sits under the common pnp base, fed by one pbias unit, so the multiplier is 1/ln 8 alone (finding 13).
     - trim, 30 samples at every corner. core_loop and startup at every corner for the pgate load that the sources add.
   * - 4
     - The kit applies the pnp Is mismatch to XTI as well, so part of it survives the 27 C trim.
     - serious
     - Kept in the budget. Q1 stays one centre unit, so the 2.5 C stretch row is out of reach by analysis.
     - trim at every corner. ``make trim-yield``, the model's prediction over 10 000 parts, recorded in ``doc/model.rst``.
   * - 5
     - Short trim segments are mostly head resistance, which has no temperature coefficient, so the tap ratio drifts with code.
     - minor
     - One res_high_po unit (1.41/3.5) throughout the R2 string, and tap k is 234 + k units, so the tap ratio has no temperature coefficient. R1 was 25.5 such units at first, then longer units to give the gain a coefficient against delta-VBE's growth (findings 14 and 17). It is now 24.875 of the string's units with an n+ diffusion segment (finding 21).
     - codes at every corner holds all 32 codes to the trim law. ptat at codes 0 and 31 is a recorded run outside CI (``make ptat-codes``, and ``make plots`` in the README).
   * - 6
     - The follower slews at I_tail/Cc, so settling at ss_cold nearly uses the whole microsecond.
     - minor
     - Tail 4 uA, output 12 uA, Cc 1.6 pF with a 33 kOhm nulling resistor.
     - settle at every corner, ss_cold included.
   * - 7
     - The trim reach around code 16 was not symmetric, and slopes that ptat_corners allowed needed a code above 31.
     - minor
     - Trim law 1 + 0.004 (code - 16), built exactly by the 1/250 tap step.
     - ``tests/test_trim.py`` at codes 0, 16, 31 and just beyond each end. ptat_corners at every corner.
   * - 8
     - Every stacked PMOS needs the lvt device at 1.62 V, or pcas and the beta multiplier run out of supply.
     - serious
     - Sources, cascodes, bias mirrors and the pcas diode are pfet_01v8_lvt.
     - startup and ptat at ss_cold. The crossings are listed in ``signoff/pending``.
   * - 9
     - A core whose start-up never fires passes the start-up rows, because they compare the output with the end of the same transient.
     - serious
     - The startup bench takes its final values from the live DC operating point at the same corner and code, and fails when the transient does not end there.
     - startup at every corner, project row ``startup_final``, planted fault ``core_startup_removed``.
   * - 10
     - No bench reached the outer trim codes, so a swapped switch pair in the tree mux would ship.
     - serious
     - A DC bench steps all 32 codes and holds each output over code 16's to the trim law within half a step.
     - codes at every corner, project row ``trim_law``, planted fault ``trim_pair_swapped``.

The first whole circuit was reviewed again once it met every binding row on the schematic. Findings 11 to 16 came from reading its netlists and from short runs at one corner at a time, with more trim samples at another seed and the ptat bench at the resistor crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - At ss_cold a 1 us supply ramp left the output 0.51 C off 50 us after the supply reached 1.62 V, because the start-up dragged pgate to vss and held dp at vdd, and dp then slewed down through the Miller capacitor. On the 100 us ramp the core used 34.1 us of its 50 us.
     - serious
     - The start-up moved into tsm_amp. While a copy of the sources is dark it sinks current from dn and boosts the second stage's sink, so pgate ramps down with dp and dn near their running levels, and it releases at 35 to 60 % of the running current.
     - startup at every corner on the 100 us ramp (rows startup, core_startup, startup_final, and project row ``core_settle`` within 25 us) and on a 1 us ramp (project rows ``startup_fast_error`` and ``startup_fast_final``). Planted fault ``core_startup_removed``. ``make startup-forced`` at ss_cold and tt and ``make ramp-1ms`` at every corner, outside CI, recorded in ``doc/crossings.rst``.
   * - 12
     - The core op-amp's tail sink had 22.7 mV of Vds - Vdsat at ff_hot and went out of saturation above 110 C at ss, 1.62 V with resistors low.
     - serious
     - The input pair keeps 2400 um2 a side at W/L 267 (400/3 halves), which lowers its VGS and leaves the tail at least 64 mV.
     - ptat at every corner, project row ``opamp_margin`` of at least 50 mV, and ``idd_max_ua`` printed. ``make crossings`` at ss with resistors low and ff with resistors high, recorded in ``doc/crossings.rst``.
   * - 13
     - The 30-sample trim figure in CI understated the spread. 60 samples at another seed gave 3.81 C at ff_hot and 3.85 C at ss_cold (mean + 3 sigma), 0.15 C inside the 4.0 C row.
     - serious
     - The spread is attributed block by block in ``doc/mismatch.rst``. The pnp pair and the trim quantisation alone leave 0.87 K of sigma at 125 C, the core sources 0.44 to 0.56 K, the op-amp load 0.26 K. The common base lift takes the sources' share down, and with R1's coefficient (finding 14) 200 samples at seed 2 give +3.05 C at ff_hot and +2.96 C at ss_cold, so the 3.0 C goal is missed by 0.05 C at ff_hot and stays in ``signoff/pending``.
     - trim at every corner, 30 samples in CI. ``make trim-200`` (200 samples at seed 2, ff_hot and ss_cold) and ``python3 -m bench.attribution``, outside CI, recorded in ``doc/mismatch.rst``.
   * - 14
     - A nominal part kept 0.73 C of error at 125 C after trim at tt.
     - serious
     - The profile and the model's terms in ``doc/mismatch.rst`` show that it is not an output offset but delta-VBE growing faster than PTAT, which puts the line 2.2 mV below 0 V at 0 K and bends it upwards. R1 is built from longer units than the string, so it rises faster with temperature and the gain falls. A nominal part now keeps +0.17, +0.30 and +0.18 C at tt, ss_cold and ff_hot after trim, most of it the quantisation at 27 C.
     - trim at ``--samples 0`` at every corner and the model bench's V0, S and C at every corner, recorded in ``doc/mismatch.rst``. Project row ``model_slope`` with planted fault ``r1_branch_joint_off`` in tsm_ptat's layout.
   * - 15
     - The pnp collectors inject into the substrate under the input pair, a base-to-base drop of 100 uV moves the output by 0.54 K, and the netlisted pair had dummies on one axis only.
     - serious
     - tsm_core is drawn with a substrate-tap ring round the pnp field on its own return, the pair in its own guard ring with a tap strip between its rows and dummies at both ends of both rows, and the bases on one star point that carries only base current.
     - ``signoff/tsm_core.toml``: DRC, LVS, extraction, row ``core_dvbe_slope`` at every corner and planted fault ``q8_unit_dropped``. The base drop is bounded at 4.6 uV by hand from the drawn straps in ``layout/README.md``. Every bench of the main configuration runs on the extracted core.
   * - 16
     - The supply current exceeds 40 uA away from tt (46 uA at ff_hot, 50 uA at ss, 1.62 V, 125 C with resistors low, and 48 and 52.5 uA since the base lift).
     - minor
     - None in this round, since the specification bounds it at tt only.
     - ptat prints ``idd_max_ua`` at every corner. ``make crossings`` records 52.5 uA at ss with resistors low, in ``doc/crossings.rst``. ``make datasheet-runs`` gives the supply current over temperature at every corner, in ``doc/datasheet.md``.

The changed architecture was reviewed in turn by a reviewer with no part in it, who got the specification, the plan and a scratch copy of the changed tree. The changes were the core loop's start-up in tsm_amp, the lift moved under a common pnp base fed by one pbias unit, and R1 built from longer units than the string. The reviewer ran short decks on that copy at one corner at a time, at the three corners, at the crossings and at three more crossings at -40 C (ss at 1.62 V with resistors low, ff at 1.62 V with resistors high, ss at 1.98 V with resistors high).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - R1's coefficient against the string rests on the res_high_po head having no temperature coefficient, as in the ngspice models that every bench uses. The kit's generic model of the same device gives the head tc1 = -4.3e-4 and tc2 = 12e-6. With that head in a scratch model the nonlinearity rose from 0.072 to 0.357 C at tt (schematic, before trim), and the error after an ideal trim to +0.51 / +0.59 C at -40 / 125 C at tt, +0.66 C at worst at ff_hot.
     - minor
     - None in this round. The binding rows hold under either model (nonlinearity 0.36 C against 0.75 C), and the stretch nonlinearity and the nominal error depend on which model the silicon follows. The datasheet states the spread. Identical units with a correction that both models agree on would remove it.
     - The reviewer's ptat and trim ``--samples 0`` runs with the generic head model, at tt, ss_cold and ff_hot, outside CI. Not yet a make target.
   * - 18
     - A DC sweep of vdd from 0 to 1.98 V and back to 1.62 V at ss_cold lands on a point with 5.4 times the core current (ea and nb at 1.29 V) that violates the pnp's own equations. A transient from those node voltages returns to the true point within 20 us, so it is not a latch of the circuit.
     - minor
     - None. No bench sweeps the supply down. A false point in a bench shows as a failed row, never as a pass.
     - Row ``startup_final`` holds each corner's DC operating point at code 16 to the end of the start-up transient, at every corner, on the 100 us and 1 us ramps.

Checked and found sound by the same review: start-up on ramps from 10 ns to 1 ms at 13 corners (worst error 50 us after 1.62 V 0.018 C, core settled within 17.4 us on the 100 us ramp); release from nine forced states at 15 corners, among them bases high, bias absent and pgate at vss with dp at vdd (slowest 66.6 us); the start-up's release margin (2.0 or more over 30 samples at ff_hot); the headroom of the cascodes, sources, op-amp, copy and lift device over the sweep; the base node at 0.14 to 0.23 V and the op-amp's input at 0.71 to 0.97 V; beta mismatch of Q1 at 0.10 to 0.15 K sigma at 125 C after trim; the trim law and span; the core loop's phase margin of at least 67.3 degrees at 12 corners; line sensitivity of at most 0.096 mV/V.

The first release was reviewed once it had signed off, by a reviewer with no part in it, who read the netlists, the kit's model files and the benches and ran short decks on a copy. The second release's plan was then reviewed by hand calculation before any design work. Their findings continue the numbering. The figures in the last column come from the runs named there, on the schematic blocks with the extracted tsm_core, before trim unless a trim is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - Supply ripple reaches the sampled output almost unattenuated: 4.2 dB of rejection at 1 MHz at tt, 3.2 dB at ss_cold. The ripple enters at vtap, fed from about 270 kOhm, through the follower's input device and the string's feed. The datasheet blamed the copy's gate, which is not the path.
     - serious
     - 10 pF of cap_mim_m3_1 from vtap to vss over the string. The follower's pair was cut to 160 um2 a side, since its well couples ripple into vtap (``doc/failures.rst``). The datasheet's explanation is corrected.
     - psrr in the main configuration, rows supply_rejection_1mhz (at least 26 dB) and supply_rejection_least (at least 20 dB over 100 Hz to 10 MHz) at every corner: 29.0 dB at 1 MHz and 22.8 to 23.7 dB least (``make datasheet-runs``). startup, settle and the powerdown rows at every corner. ``make datasheet-runs`` records the trim-code step.
   * - 20
     - The production trim took one reading, so the output's noise became a permanent gain error of up to 0.19 of a step.
     - serious
     - ``trim_code`` takes many readings and uses their mean. It refuses a set whose spread exceeds twice the output's noise, or whose first and last quarters differ by more than the noise allows. The datasheet asks for 16 or more readings.
     - ``tests/test_trim.py``: a noisy set with a known answer, a set that spreads too far, a drifting set whose spread passes, and the earlier single-reading cases.
   * - 21
     - R1's temperature compensation held under one of the kit's three descriptions of res_high_po, since it came from the head share of longer units.
     - serious
     - R1 is 24.875 of the string's own 1.41/3.5 units, so the tap ratio has no temperature coefficient under any description, with an n+ diffusion segment of 3 squares in series for the bow correction.
     - ``make descriptions``: ptat and the nominal trim at every corner under the combined models, the classic scalable model and the classic fixed-width models. Recorded in ``doc/datasheet.md``.
   * - 22
     - The supply current reached 48.0 uA at ff_hot and 52.5 uA at ss, 1.62 V, 125 C with resistors low, against the 40 uA of the specification's opening.
     - serious
     - The follower runs on 9.5 bias units instead of 16 (tail 2.5, output 7), with Cc of 1.25 pF and its zero resistor scaled.
     - Row supply_current_corners, startup.idd_ua at most 40 uA at every corner: 38.2 uA at ff_hot. The 125 C crossings are recorded in ``doc/crossings.rst``, and the one above 40 uA is listed in ``signoff/pending``.
   * - 23
     - ptat.py accepted a sweep that ended early, and follower_loop ran at a fixed 0.54 V instead of the corner's own vtap.
     - minor
     - ptat.py and trim.py refuse a sweep that does not reach both -40 and 125 C. follower_loop takes vtap from a second copy of the macro at the same corner and code.
     - ptat, trim and follower_loop at every corner.
   * - 24
     - tsm_bias's start-up raises kick whenever nbias is low, so with nbias parked it would fight the park switches with 40 to 70 uA.
     - serious
     - xms5 opens the pull-up chain and xms6 holds kick at vss while en is low. Every bias and gate node is parked, and no switch sits on vtap, ea, nb or base.
     - Row off_current at every corner, and the planted fault bias_startup_ungated, which it catches. ``make off-current-crossings`` gives 28 to 54 nA at the 125 C crossings.
   * - 25
     - The vtap capacitor is paid for at every start-up and wake-up, since vtap is fed from up to 509 kOhm.
     - serious
     - 10 pF, between the 7 pF that keeps 26 dB at 1 MHz and the 15 pF that leaves 0.34 C of start-up error at ss, 125 C, 1.62 V on the 1 us ramp (psrr and startup benches, schematic, scratch sizes).
     - startup on both ramps, wake_error and wake_core_settle at every corner. ``make datasheet-runs``: a trim-code step settles to 0.3 mV within 5.8 to 6.7 us.
   * - 26
     - Readings taken while vout still settles after a wake-up are plausible and wrong.
     - serious
     - The datasheet gives the wake-up time at the worst corner, and ``trim_code`` refuses a drifting set.
     - Rows wake_error, wake_core_settle, wake_pulse_final and wake_ramp_final at every corner. ``make enable-pulse`` sweeps the en low pulse from 50 ns to 20 us at ss_cold and ff_hot.
   * - 27
     - 40 uA at every corner needs at least 5.1 of the follower's 16 bias units gone, and the 125 C crossings need a 45 % cut.
     - serious
     - The follower cut of finding 22. The crossings are recorded rather than cut further.
     - supply_current_corners, settle and follower_loop at every corner. The crossings as in finding 22.
   * - 28
     - No res_high_po geometry gives a bow correction that the kit's model sets agree on.
     - serious
     - The correction comes from the n+ diffusion segment, whose coefficients every set gives alike.
     - ``make descriptions``, as in finding 21, and the trim rows.

The power-down release was reviewed once it had signed off, by a reviewer with no part in it, who read the netlists, benches and kit model files and ran ``signoff sim`` at the corners and crossings and scratch decks on a copy. Findings 29 to 32 changed the plan before any further block is drawn. The review's lesser notes that called for a bench or a change are the last two rows. Figures are from the schematic blocks with the extracted tsm_core, before trim.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - Supply rejection collapsed above 10 MHz, where the ADC's switch and 2 pF still pass clock ripple. At ss, 125 C, 1.62 V with resistors high the least was 18.7 dB at 10 MHz and 0.8 dB at 60 MHz, and psrr was never run at the crossings.
     - serious
     - The follower pair's well is fed from vdd through about 190 kOhm and 2 pF instead of sitting on vdd. Tying the body to the tail was also measured and rejected, since it left 48.5 degrees of loaded margin at tt and tripled the settling error (``doc/failures.rst``).
     - Row supply_rejection_least over 100 Hz to 100 MHz, at least 20 dB at every corner, and supply_rejection_1mhz. psrr joins ``make crossings``, recorded in ``doc/crossings.rst``.
   * - 30
     - Ripple on vss against the ADC's own ground reaches the sample one to one, since the output is single-ended on vss, and no bench applied it. 1 mV of clock-locked ground bounce is 0.56 C of offset.
     - serious
     - The datasheet's integration section asks for vss to be joined to the ADC's reference ground at one point, with the error per millivolt. The string's bottom and the vtap capacitor return to the vss pin by their own strap (``layout/README.md``).
     - The ground bench of ``make datasheet-runs`` at every corner, vss moved against the ADC's ground with vdd quiet and together with vdd, 100 Hz to 100 MHz, recorded in ``doc/datasheet.md``. The strap is drawn in the top cell, about 0.9 ohm from the pin to tsm_mirror's edge by hand calculation, and it meets the other returns only at the pin (``layout/README.md``).
   * - 31
     - The eb strap from R1 to the Q8 emitters sits in series with R1, and metal's coefficient rivals the n+ segment's correction. 100 ohm of met1 moves the error at 125 C after an ideal trim by -0.33 to -0.43 K.
     - serious
     - Budget of 5 ohm with vias counted, R1's eb end facing tsm_core, nb and ea sensed by their own wires (``layout/README.md``).
     - A scratch ptat and nominal trim run with 5 ohm of res_generic_m1 in eb at every corner: -0.018 to -0.020 K at 125 C after an ideal trim, recorded in ``layout/README.md``. tsm_ptat's drawn part of the strap is 2.2 ohm and the top cell's 0.73 ohm by hand calculation from the drawings, 2.9 ohm in all, about -0.007 K at 125 C.
   * - 32
     - The copy stack sat in tsm_mirror and the core stacks in tsm_ptat, so two scripts could match them only in orientation. 1 mV of copy-to-core threshold moves the error at 125 C after an ideal trim by +0.61 to +0.74 K.
     - serious
     - The copy stack and its cascode moved into tsm_ptat beside stacks a and b, to be drawn as one common-centroid array with dummies. tsm_mirror takes the copy's drain as its port tap31.
     - The trim rows at every corner and ``make trim-200`` on the moved netlist (``doc/mismatch.rst``). tsm_ptat is drawn with the three stacks in one array, a b c c b a at every level. ``signoff/tsm_ptat.toml`` matches it by LVS and holds a's and the copy's currents to b's within 0.01 % in row ptat_source_match, and its planted fault, one copy unit's drain on b's, is caught by both.
   * - 33
     - 100 mV peak-to-peak of supply ripple at 1 to 30 MHz rectified into a fixed shift of the sample's mean, -2.5 mV at ss_cold and 20 MHz, which no averaging removes.
     - serious
     - Four rectifiers found by measurement and cut: the follower's well (the well filter of finding 29), Q1's emitter, fed ripple through the op-amp pair's overlap (2 pF on na and nb), the op-amp's second stage (1 pF from dp to pgate) and the trim tree (2 pF on the string's top). The sources' gates were not a path (``doc/failures.rst``).
     - Row ripple_shift, the largest shift of the sample's mean over 1, 3, 10, 20 and 30 MHz, at most 0.9 mV at every corner. Each frequency's figure is recorded in ``doc/datasheet.md``.
   * - lesser
     - The main configuration simulates the six blocks' extractions under the schematic top netlist, so no bench of it holds the top cell's straps. On the whole extracted macro they take about 4 dB off the supply rejection at 10 MHz and raise the output shift under ripple by 0.07 to 0.10 mV.
     - minor
     - ``signoff/sietempmonitor_macro.toml`` simulates the whole extracted macro and holds supply_rejection_1mhz and supply_rejection_least on it at every corner, with the slope and nonlinearity at tt within 0.01 mV/K and 0.05 C of the leaves' figures.
     - Rows macro_supply_rejection_1mhz, macro_supply_rejection_least, macro_slope and macro_nonlinearity, with planted fault ``trim_straps_crossed``. The ripple bench on the whole macro, a scratch run at every corner recorded in ``layout/README.md``.
   * - lesser
     - A 100 mV supply step in 100 ns rings the sample by up to 4.8 mV, 2.7 K, and the datasheet did not say so.
     - minor
     - The datasheet states the ring and the recovery, and asks that readings within 9 us of a supply step be discarded.
     - Row supply_step_recovery, the sample back within 0.5 C of its settled value after a step towards the middle of the supply range and after the step back, at most 10 us at every corner.
   * - lesser
     - The output's noise is correlated, so the mean of 16 readings keeps about 150 uV rms, against the datasheet's claim of under 0.05 C. The trim procedure's noise figure sat just under ff_hot's and left out the converter's noise.
     - minor
     - The datasheet gives the noise of a mean of 16 and 64 readings from the noise bench's spectrum weighted by the sampling pattern, as an estimate from .noise. ``trim_code`` takes the macro's noise (0.35 mV rms, above every corner's and crossing's) and the converter's own noise, combined as a root sum of squares.
     - The noise bench of ``make datasheet-runs`` at every corner. ``tests/test_measure.py`` for the weighting and ``tests/test_trim.py`` for a set that only the converter's noise lets pass.

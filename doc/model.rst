The Verilog-A model
===================

``veriloga/sietempmonitor.va`` models the whole macro with its own pins (vdd, vss, vout, en, trim4 to trim0). With en high it is the equation

    vout = (1 + s (code - 16)) (V0 + S (T - T0) + C (T - T0)^2) + Vf

with T0 = 300.15 K and T the simulator's temperature. The code is read from the trim pins against half of vdd, trim4 the MSB. Each bit is a tanh of the pin's distance from vdd/2 over 10 mV, which Newton can follow and which is exactly 0 or 1 once a pin is 0.2 V from vdd/2. en is read the same way, and with en low the output is driven to vss. The output is a Norton source of 1 Ohm. OpenVAF is continuous-time only, so the model uses no event functions. ``make model`` compiles it into ``build/veriloga/sietempmonitor.osdi``, and every simulation of the main configuration loads it through ``[spice] osdi``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Parameter
     - Unit
     - Meaning
   * - ``v0``
     - V
     - vtap at T0 and code 16
   * - ``slope``
     - V/K
     - slope of vtap at T0 and code 16
   * - ``curvature``
     - V/K^2
     - curvature of vtap
   * - ``step``
     - 1
     - gain per code
   * - ``offset``
     - V
     - the follower's output over its input

``sietempmonitor/model.py`` holds the same equation in Python for the yield prediction, with the fits that the bench uses. A test compiles the model and checks it in ngspice against the Python equation at codes 0, 1, 2, 4, 8, 16 and 31.

Parameters from block runs
--------------------------

``bench/model.py`` is one command bench. At the bench's corner it simulates the blocks through the header and netlist that signoff supplies, in decks of its own.

- The core loop with its copy and string (tsm_bias, tsm_ptat, the drawn tsm_core, tsm_amp and tsm_mirror), loaded at vtap by the follower and the ADC input. A sweep from -40 to 125 C in 5 C steps at code 16 gives V0, S and C by a least-squares quadratic in T - T0. The same run at the corner's temperature reads codes 0, 16 and 31, and a line through 1 at code 16 gives s.
- The follower alone, with its bias, driven through 270 kOhm (the string's impedance at tap 16) by a source that follows the core run's fit, and loaded by the ADC input. Vf is the mean of vout - vin over the sweep. The follower's offset drifts nearly linearly, from 67 to 34 uV at tt, so the mean splits the drift between the two ends.

The bench then simulates the compiled model with these parameters, and the whole macro on transistors with every block as the configuration gives it, now all six extracted, over the same sweep at code 16, and prints ``max_error_mv``.

.. list-table:: The model bench in CI, ``bash .ci/run`` on a clean clone of commit 558a98a, all six blocks extracted, before trim, code 16
   :header-rows: 1
   :widths: 22 14 16 18 14 14 14

   * - Corner
     - V0
     - S
     - C
     - s
     - Vf
     - max_error_mv
   * - tt
     - 540.228 mV
     - 1.80044 mV/K
     - 37.43 nV/K^2
     - 0.4000 %
     - +0.049 mV
     - 0.101 mV
   * - ss_cold
     - 541.020 mV
     - 1.80058 mV/K
     - 37.03 nV/K^2
     - 0.4000 %
     - +0.037 mV
     - 0.103 mV
   * - ff_hot
     - 539.350 mV
     - 1.79933 mV/K
     - 27.10 nV/K^2
     - 0.4000 %
     - +0.064 mV
     - 0.142 mV

The locked row ``model_match`` holds the model within 0.5 mV of the transistors at tt, and it is met with 0.101 mV. The bench runs at every corner, since ``model_slope`` judges its S there, and the other two corners stay within 0.15 mV. In CI on commit 312dda4, with only tsm_core drawn, the same bench gave 0.172 mV at tt and at most 0.21 mV at the other corners.

The residual is the quadratic's. On commit 312dda4, in a check at tt before the cuts, the block runs added up to the whole macro within 0.03 uV. At tt the model lies within 0.08 mV of the transistors from -40 to 110 C, and above 110 C the transistors fall below the quadratic, by 0.17 mV at 125 C, where the largest error sits.

The model's slope as a row
--------------------------

The project row ``model_slope`` holds the model's S within half a percent of 1.80 mV/K, which centres a nominal part on code 16. Its planted fault ``r1_branch_joint_off`` draws the first bottom joint of R1's seven-unit branch one unit to the right in tsm_ptat's layout, so that the branch beside xr1p falls from 7/8 of a unit to 1/2 and R1 by 1.5 %, which moves the model's slope outside the row at every corner. Before tsm_ptat was drawn, the same row caught a netlist slip that shortened R1's series string by one unit.

Trim yield
----------

``make trim-yield`` runs the model bench's block runs alone (``--at compare=0``) over 40 mismatch samples at seed 3 at each corner, and ``bench/trim_yield.py`` turns them into a population. ``sietempmonitor/population.py`` takes the mean and covariance of (V0, S, C, s, Vf) over the 40 samples and draws 10 000 parts from that normal distribution at a fixed seed. Each part is read at 27 C at code 16, trimmed by ``sietempmonitor.trim.trim_code`` exactly as in production, swept from -40 to 125 C in 5 C steps and judged as the trim bench judges a sample, by its signed error at the worst temperature. A part that cannot be trimmed counts as a failure. The core deck and the trim bench draw the same mismatch for the same seed, but the follower deck draws the follower's in another order, so its offset is a separate draw of the same population.

.. list-table:: Predicted by the model, after trim, commit 3b28950, ``make trim-yield`` (52 min on 2 cores)
   :header-rows: 1
   :widths: 14 12 12 14 14 17 17

   * - Corner
     - Samples
     - Failed trims
     - Within 4.0 C
     - Within 2.5 C
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt
     - 40
     - 0
     - 100.00 %
     - 99.41 %
     - -2.64 C
     - +3.10 C
   * - ss_cold
     - 40
     - 0
     - 100.00 %
     - 99.62 %
     - -2.72 C
     - +2.97 C
   * - ff_hot
     - 40
     - 0
     - 100.00 %
     - 99.32 %
     - -2.72 C
     - +3.18 C

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

The transistor runs are the trim bench with the extracted core, after trim, on the same netlists.

.. list-table:: Mean + 3 sigma and mean - 3 sigma of the error after trim
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - model, 10 000 parts from 40 block runs at seed 3
     - +3.10 / -2.64 C
     - +2.97 / -2.72 C
     - +3.18 / -2.72 C
   * - transistors, 200 samples at seed 2 (``make trim-200``)
     - not run
     - +2.96 / -2.91 C
     - +3.05 / -2.70 C
   * - transistors, CI's 30 samples
     - +2.12 / -2.66 C
     - +2.09 / -2.67 C
     - +2.60 / -2.59 C

- Against the 200 samples the prediction is within 0.13 C on both sides. Its sigma of 0.95 to 0.98 C matches the transistors' 0.96 to 0.98 C, and its mean is 0.05 to 0.10 C higher (+0.13 and +0.23 C against +0.02 and +0.18 C). The yield within 2.5 C agrees too. The model gives 99.3 % at ff_hot, where one of the 200 transistor samples lies beyond 2.5 C (99.5 %).
- CI's 30 samples agree with the prediction on the negative side, within 0.13 C, but give a smaller mean + 3 sigma, by 0.5 to 1.0 C, because their mean is lower (-0.29 to +0.01 C against +0.13 to +0.23 C). Thirty samples put about 0.15 C of uncertainty on the mean and 13 % on sigma, which covers most of that difference at ff_hot but not the 0.4 to 0.5 C of the means at tt and ss_cold. We have not found the rest of the cause. This prediction misses the 30 transistor samples and stays listed here.
- The model's mean sits high for a known reason. The quadratic misses the transistors' roll-off above 110 C by up to 0.17 mV at code 16, and the trimmed error at 125 C inherits it.
- A same-seed check on commit fd15ea0, before the cuts, ran the trim bench on the very parts of the block runs (40 samples at seed 3, extracted core). With each sample's follower offset taken from the transistors, the model was 0.06 to 0.10 C high on average with the same sigma within 0.01 C. That commit missed 4.0 C at seed 3 on the transistors (+4.32 to +4.45 C) and the model predicted it (+4.25 to +4.48 C).

The prediction's own limit is the 40 block-run samples. Their uncertainty on sigma, about 11 %, is about 0.3 C on mean + 3 sigma, and 10 000 parts do not remove it. A 200-sample block run would take about as long as ``make trim-200``.

Mismatch and the trimmed error
==============================

This note takes the trimmed error apart. It covers the spread over mismatch samples, block by block, the error that a nominal part keeps after trim, and the cuts that we measured against both. Every figure is from the schematic netlists and is after the one-point trim at 27 C. The head of the design is commit 408526d with the trim bench of this note, and the cuts are scratch copies of it. R1 has since been rebuilt from the string's own unit with an n+ diffusion segment, and the copy stack has moved into tsm_ptat. The attribution below is of the earlier R1, and the last section repeats its main groups at ff_hot on the netlist built now, with ``make trim-200``.

How the runs work
-----------------

The trim bench prints, beside ``error_c``, the signed error at -40 C and at 125 C, once for the real trim and once for an ideal continuous trim. The ideal trim scales the sweep at the chosen code so that its 27 C value is exactly 1.8 mV/K times 300.15 K. The gain is linear in the code, so the ideal trim removes the quantisation and nothing else.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``error_cold_c``, ``error_hot_c``
     - error after the real trim at -40 C and at 125 C
   * - ``ideal_error_cold_c``, ``ideal_error_hot_c``
     - the same after the ideal trim

``bench/attribution.py`` makes scratch copies of the project under ``build/attribution`` and runs ``signoff sim`` on them.

- ``attribute`` switches off the mismatch of one group of devices at a time. It sets the kit's ``mult`` to 1e12 on each device of the group. The kit divides every mismatch draw by the square root of ``mult`` and uses ``mult`` nowhere else in these devices, so the device itself is unchanged. We checked this twice. A copy with every device so marked, run with mismatch, gives the nominal output within 4 nV, and a copy without the follower's mismatch keeps the threshold shift of every other device to the last digit.
- With the same seed every sample keeps its draws, so the full run less the run without a group is that group's share of each sample (common random numbers). The tables give the sigma of that share.
- ``compare`` sets two such runs side by side, sample by sample, and predicts a candidate's figure over the 200 samples of the full run (below).
- ``profile`` takes a nominal part's error apart into terms, in a copy whose pnp bases, pnp emitters and source drains run through 0 V sources.

All runs use ``--schematic``. On tsm_core's extracted view the kit's ``mult`` of the schematic would not reach the devices.

A device added to a copy takes its draws in netlist order and shifts those of every device after it. The cuts below therefore keep their count of kit devices, or add the new device at the end of the top netlist.

The spread at the head of the design
------------------------------------

``signoff sim signoff/sietempmonitor.toml trim --corner ff_hot,ss_cold --samples 200 --seed 2 -j 3`` took 48 min 18 s on three cores.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ff_hot
     - +0.705 C
     - 1.052 C
     - +3.861 C
     - -2.452 C
   * - ss_cold
     - +0.466 C
     - 1.015 C
     - +3.511 C
     - -2.580 C

Both sit inside the 4.0 C row but well above the 3.0 C goal. The mean is the nominal part's error, and part of the sigma is a floor that no change of the blocks removes (below).

Attribution of the spread
-------------------------

``python3 -m bench.attribution attribute --samples 40 --full-samples 200 --seed 2`` with the groups in the table. Each share is the sigma over 40 common samples of the error after the ideal trim, the quantisation over all 200. The small groups used 20 samples.

.. list-table:: Sigma of each group's share in C, schematic, after trim, seed 2
   :header-rows: 1
   :widths: 40 10 12 12 12 12

   * - Group
     - Samples
     - ff_hot, -40 C
     - ff_hot, 125 C
     - ss_cold, -40 C
     - ss_cold, 125 C
   * - pnp pair, Q1 and Q8 (and the dummies)
     - 40
     - 0.389
     - 0.732
     - 0.378
     - 0.722
   * - core sources with their cascodes
     - 40
     - 0.327
     - 0.441
     - 0.427
     - 0.560
   * - copy source with its cascode
     - 40
     - 0.058
     - 0.079
     - 0.077
     - 0.101
   * - op-amp input pair
     - 40
     - 0.102
     - 0.150
     - 0.101
     - 0.149
   * - op-amp load
     - 40
     - 0.228
     - 0.259
     - 0.232
     - 0.269
   * - follower
     - 40
     - 0.136
     - 0.198
     - 0.141
     - 0.204
   * - op-amp tail and second stage
     - 20
     - 0.008
     - 0.007
     - 0.009
     - 0.011
   * - bias reference
     - 20
     - 0.002
     - 0.007
     - 0.005
     - 0.006
   * - core start-up
     - 20
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - every res_high_po
     - 20
     - 0.007
     - 0.024
     - 0.007
     - 0.024
   * - trim switches
     - 20
     - 0.000
     - 0.000
     - 0.000
     - 0.001
   * - trim quantisation (real less ideal trim)
     - 200
     - 0.282
     - 0.482
     - 0.276
     - 0.473
   * - total after the ideal trim
     - 200
     - 0.507
     - 0.800
     - 0.562
     - 0.856
   * - total after the real trim
     - 200
     - 0.564
     - 0.956
     - 0.660
     - 0.919

The two floors are the pnp pair and the quantisation. The pnp group holds Q1 and Q8. Its share is mostly the kit's Is mismatch, which the model also applies to XTI, so it is not PTAT. Q1 stays a single unit, so this share stays. The quantisation of a 0.4 % step is uniform, and it is fixed by the trim law. Together they leave 0.87 K of sigma at 125 C after the real trim.

The core sources come next. Their current mismatch e changes delta-VBE by e/ln 8 and the lift by e Rlift/R1, and source b also sets the copy ratio. Their gain error is 2.9 e_a - 3.9 e_b against e_c - e_b for the copy source, which is why the same devices are worth 0.44 to 0.56 K in the core and 0.08 to 0.10 K in the copy.

The root sum of squares of the shares is 0.07 to 0.13 K above the total sigma of the same 40 samples (0.93 against 0.82 C at ff_hot and 125 C). The draws of different groups are independent, so this is the sampling noise of their covariances over 40 samples, which each share's own sigma does not carry.

The nominal part
----------------

``signoff sim signoff/sietempmonitor.toml trim --samples 0 --corner tt,ss_cold,ff_hot`` and, for 27 C and the terms, ``python3 -m bench.attribution profile``. Every corner trims to code 19.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20 20

   * - Corner
     - -40 C
     - 27 C
     - 125 C
     - -40 C, ideal trim
     - 125 C, ideal trim
   * - tt
     - -0.068
     - +0.057
     - +0.734
     - -0.112
     - +0.659
   * - ss_cold
     - +0.206
     - +0.276
     - +0.856
     - -0.009
     - +0.489
   * - ff_hot
     - -0.320
     - -0.141
     - +0.576
     - -0.211
     - +0.763

The error at 27 C is the quantisation of the nominal part. The profile removes one term at a time from the output and repeats the ideal trim. At tt it gives, in C:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Term
     - -40 C
     - 125 C
   * - delta-VBE beyond VT ln 8, less the beta part (reverse Early effect, high injection, ideality drift)
     - -0.588
     - +1.348
   * - beta part, VT ln(alpha1/alpha8)
     - +0.349
     - -0.385
   * - op-amp systematic offset, v(na) - v(nb), -27, -13 and +6 uV at -40, 27 and 125 C
     - +0.091
     - -0.126
   * - string ratio, mostly the tree's leakage from the taps at 125 C
     - +0.000
     - -0.139
   * - copy ratio
     - +0.017
     - -0.017
   * - follower systematic offset, v(vout) - v(vtap), 67, 50 and 34 uV
     - +0.015
     - -0.019
   * - sum of the terms
     - -0.116
     - +0.662
   * - error after the ideal trim
     - -0.112
     - +0.659

So the nominal error is not an output offset. It is delta-VBE growing faster than PTAT. The ``pnp_terms`` bench of the same run feeds tsm_core alone with PTAT emitter currents, in copies whose pnp unit has one effect of the kit's model taken out.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 22

   * - Effect taken out (tt)
     - -40 C
     - 125 C
     - share of the slope excess
   * - reverse Early voltage (var = 4.3 V)
     - -0.321
     - +0.775
     - +1.41 %
   * - high injection (ikf, nkf = 0.426, tikf1)
     - -0.161
     - +0.571
     - +0.63 %
   * - ideality drift (tnf1, tnf2)
     - -0.140
     - +0.128
     - +0.17 %
   * - series resistance
     - +0.019
     - -0.024
     - +0.01 %
   * - beta (bf, ise)
     - +0.374
     - -0.421
     - -0.30 %
   * - the pair with every effect
     - -0.241
     - +1.027
     - +2.01 %

The reverse Early term is VT ln((1 - VBE8/VAR)/(1 - VBE1/VAR)), about VT times delta-VBE over (VAR - VBE). It grows roughly as T squared, and the falling ikf at 125 C makes the high-injection term grow as well. The beta part works the other way. The same terms set delta-VBE's slope 2.0 % above ln 8 times k/q, through the reverse Early effect (1.4 %) and high injection (0.6 %), while beta takes 0.3 % off. ss_cold and ff_hot give the same shares within 0.05 K.

The nominal part in the model's terms
-------------------------------------

The model writes the output at code 16 as V0 + S (T - T0) + C (T - T0)^2 + Vf, with T0 = 300.15 K. After an ideal gain trim at T0 its error in kelvin is

    e(T) = (-(V0 - S T0 + Vf) (T - T0) + T0 C (T - T0)^2) / (V0 + Vf)

so a part is exact only if its line runs through 0 V at 0 K and it has no curvature. We fitted V0, S and C to vtap over the sweep, as the model bench does, and took Vf as the mean of vout - vtap. The runs are the deck of the attribution's probes on the schematic at tt, no mismatch, on commit fd15ea0 and on the netlists after the two cuts below were merged (commit e718ad3).

.. list-table:: The model's terms of the nominal error after an ideal trim, in C, schematic, tt
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - fd15ea0, -40 C
     - fd15ea0, 125 C
     - e718ad3, -40 C
     - e718ad3, 125 C
   * - offset Vf (+0.049 and +0.048 mV)
     - +0.006
     - -0.009
     - +0.006
     - -0.009
   * - V0 against S T0 (-2.206 and -0.407 mV at 0 K)
     - -0.277
     - +0.405
     - -0.051
     - +0.074
   * - curvature C (43.8 and 11.4 nV/K^2)
     - +0.111
     - +0.237
     - +0.028
     - +0.061
   * - sum of the three
     - -0.160
     - +0.633
     - -0.016
     - +0.126
   * - error after the ideal trim
     - -0.101
     - +0.548
     - +0.046
     - +0.041

The largest term was V0 against S T0, the line's miss of 0 V at 0 K, and the curvature came next. The follower's offset is worth 0.01 K. What the quadratic leaves is the roll-off of the last 15 K, where the output at 125 C falls 0.09 K below the fit at both commits.

Beneath the fit, the same runs split delta-VBE from VT ln 8 into its beta part, VT ln(alpha1/alpha8) from the collector currents of Q1 and a Q8 unit, and the rest (reverse Early effect, high injection, ideality drift). Each is the error that term alone would leave after the ideal trim.

.. list-table:: The terms of delta-VBE and of the gain, in C, schematic, tt
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - fd15ea0, -40 C
     - fd15ea0, 125 C
     - e718ad3, -40 C
     - e718ad3, 125 C
   * - beta part of delta-VBE
     - +0.351
     - -0.387
     - +0.349
     - -0.463
   * - rest of delta-VBE
     - -0.584
     - +1.345
     - -0.585
     - +1.424
   * - gain from delta-VBE to vtap
     - +0.119
     - -0.393
     - +0.269
     - -0.904

Both terms of the fit come from delta-VBE growing faster than PTAT, which the beta part tempers, so the fix must act on the gain. R1 now rises faster than the string, by 11 ppm/K at 27 C and about 15 ppm/K on average from -40 to 125 C, and the gain's term at 125 C went from -0.39 to -0.90 K. The line now misses 0 V at 0 K by 0.41 mV in place of 2.21 mV, and the curvature fell to a quarter. With the real trim, ``signoff sim signoff/sietempmonitor.toml trim --samples 0`` on the netlists of e718ad3 (extracted core) trims every corner to code 16 and leaves +0.17, +0.30 and +0.18 C at tt, ss_cold and ff_hot, against +0.73 C at tt before. Of those, 0.05 to 0.23 C is the quantisation of the nominal part at 27 C.

Cuts
----

Each cut is a scratch copy, measured with the same seed and samples as the head of the design. The prediction for 200 samples shifts the 200 samples of the full run by the cut's change of the mean, at -40 C and at 125 C, and scales them to its sigma. The sigma is the full run's, less the variance of the old shares of the changed groups, plus that of their new shares. Each sample keeps its own quantisation error, and ``error_c`` is taken as the larger of the two ends, which reproduces the full run's figure within 0.02 C.

.. list-table:: Cuts, schematic, after trim, seed 2
   :header-rows: 1
   :widths: 22 20 18 14 14 12

   * - Copy
     - Share changed at 125 C, ff_hot / ss_cold
     - Nominal error at 125 C after the ideal trim, tt / ss_cold / ff_hot
     - Mean + 3 sigma, 40 samples, ff_hot / ss_cold
     - Mean + 3 sigma, 200 samples, ff_hot / ss_cold
     - Gate area on pgate / dn, um2
   * - head of the design
     - none
     - +0.659 / +0.489 / +0.763
     - +3.793 / +3.464
     - +3.861 / +3.511, measured
     - 14400 / 3000
   * - base lift
     - sources 0.441 to 0.157 / 0.560 to 0.194
     - +0.644 / +0.481 / +0.722
     - +3.571 / +3.391
     - +3.62 / +3.08, predicted
     - 14400 / 3000
   * - R1 with a temperature coefficient
     - none
     - +0.003 / -0.162 / +0.097
     - +3.146 / +2.696
     - +3.16 / +3.01, predicted
     - 14400 / 3000
   * - base lift and R1
     - sources as above
     - -0.012 / -0.170 / +0.056
     - +3.098 / +2.997
     - +2.82 / +2.52, predicted. +2.90 / +2.76, measured
     - 14400 / 3000
   * - base lift, R1 and a load of twice the area
     - also load 0.259 to 0.192 / 0.269 to 0.188
     - +0.014 / -0.142 / +0.034
     - +2.905 / +2.704
     - +2.71 / +2.45, predicted
     - 14400 / 6000
   * - base lift, R1 and a stacked load
     - also load 0.259 to 0.399 / 0.269 to 0.439
     - -0.129 / -0.295 / -0.003
     - +3.250 / +3.085
     - +3.01 / +2.74, predicted
     - 14400 / 3000

Base lift
   The lift resistors leave the core's two branches. The eight 71 um units run in series from a common base node of Q1 and Q8 to vss, fed by one pbias unit (pfet_01v8_lvt 4/8, about 1 uA) and the pnp base currents. The op-amp's inputs then take na from ea and nb from the top of R1. The lift is common to both branches, so a source mismatch acts only through 1/ln 8 and the copy ratio. The gain error becomes 0.5 e_a - 1.5 e_b, and the sources' share at 125 C falls from 0.44 to 0.16 K at ff_hot and from 0.56 to 0.19 K at ss_cold. The pnp bases stay on one node that carries only the lift current and the base currents, which suits the star point of the layout. No gate area moves on pgate or dn, and pbias gains 32 um2. In the copy the lift's unit sits at the end of the top netlist, which keeps every other device's draws. The lift must not come from pgate. A first copy fed it from a small copy of the sources, and its operating point latched with the bases at 1.33 V and the core current at 2 nA.

R1 with a temperature coefficient
   R1 becomes two parallel strings of 44 units of 1.41/4.25 in place of 51 units of 1.41/3.5, at the same resistance. By the kit's model its head is 17.6 % of each unit against 20.4 % for the string's units, so R2/R1 falls by about 1.43e-5 per K. That cancels delta-VBE's growth, since the error of a gain that drifts by s per K is s T (T - 300.15 K). The R2 string keeps its identical units, so the trim law is untouched. At tt this moved the nominal error by -0.66 K at 125 C and by +0.19 K at -40 C, about in proportion to the drift. Strings of 43 units of 1.41/4.375 give 1.64e-5 per K and strings of 45 units of 1.41/4.13 give 1.22e-5 per K, should the op-amp's systematic offset move.

Load of twice the area
   The op-amp load at 150/20 a side and its second stage at 120/2, to keep their current densities equal. The load's share falls from 0.26 to 0.19 K. Its gate area on dn doubles to 6000 um2 and the second stage's on dp to 240 um2. The core then settles 46.5 us after 1.62 V at ss_cold with the start-up error 0.94 C at 50 us, against 0.5 C. It needs the start-up repair first. Without the larger second stage the systematic offset moves the nominal error at ff_hot and 125 C to +0.78 C.

Stacked load
   Two 37.5/20 in series a side, the same area at a quarter of the W/L, and a second stage of 15/2. The load's share rose to 0.40 to 0.44 K, so it was dropped.

Checks of the cuts
------------------

``signoff sim signoff/sietempmonitor.toml ptat line core_loop codes settle follower_loop startup --corner tt,ss_cold,ff_hot`` on the copy with the base lift and R1, against the same run on the head of the design. The copy's ``bench/core_loop.sp`` instantiates the blocks itself, so it was given the base node and the lift's pbias unit too.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Row or figure
     - Head of the design
     - Base lift and R1
   * - ptat_typical and ptat_corners, slope at code 16
     - 1.787 to 1.789 mV/K
     - 1.777 to 1.781 mV/K
   * - nonlinearity, worst corner
     - 0.159 C (tt)
     - 0.080 C (ff_hot)
   * - opamp_margin_mv of ptat, tt / ss_cold / ff_hot
     - 44.6 / 55.8 / 22.7 mV
     - 67.7 / 67.4 / 62.3 mV
   * - core_stability, worst corner
     - 55.3 deg (ff_hot)
     - 68.1 deg (ff_hot)
   * - core_startup, ss_cold
     - 34.1 us
     - 36.9 us
   * - bias_startup, ss_cold
     - 3.6 us
     - 4.6 us
   * - startup, ss_cold
     - 0.032 C
     - 0.115 C
   * - supply current, tt
     - 30.2 uA
     - 31.2 uA
   * - line_sensitivity, worst corner
     - 0.059 mV/V
     - 0.053 mV/V
   * - settling, ss_cold
     - 0.027 mV
     - 0.024 mV
   * - follower_stability, ff_hot
     - 69.6 deg
     - 69.6 deg
   * - trim_law, worst corner
     - 0.0043 steps
     - 0.0043 steps

The lift puts na at 0.74 V at ff_hot and 125 C, against 0.69 V, which lifts the op-amp's smallest margin there from 22.7 to 62.3 mV. The core loop gains 13 degrees of phase margin. The core settles 2.8 us later at ss_cold, where the extra pbias unit also delays the reference by 1 us. R1's coefficient cuts the nonlinearity to a third, since the same growth of delta-VBE was most of the bow. The lift alone leaves it at 0.156 C.

The base lift and R1 together, measured
----------------------------------------

``signoff sim signoff/sietempmonitor.toml trim --corner ff_hot,ss_cold --samples 200 --seed 2 -j 3`` on the copy with both cuts took 61 min on three cores of a busier machine.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ff_hot
     - +0.079 C
     - 0.941 C
     - +2.902 C
     - -2.744 C
   * - ss_cold
     - -0.023 C
     - 0.927 C
     - +2.757 C
     - -2.802 C

Both corners meet the 3.0 C goal on the schematic, with 0.1 to 0.2 C to spare. The prediction from the 40 common samples was 0.08 C low at ff_hot and 0.24 C low at ss_cold, so a prediction of this kind needs that much margin. At 125 C the sigma is 0.73 to 0.74 C after the ideal trim and 0.83 to 0.88 C after the real one. Most of it is the pnp pair and the quantisation, which stay while Q1 is one unit and the trim law is kept. The load of twice the area would take off about 0.1 C more, and the other blocks less.

The cuts merged
---------------

Commit e718ad3 merged the base lift and R1's coefficient into the netlists, on top of the start-up repair and the reshaped input pair. R1 is two strings of 45 units of 1.41/4.065, chosen from ``trim --samples 0`` at the three corners over unit lengths of 3.95 to 4.1 um so that the worst nominal error after an ideal trim is smallest and a nominal part trims to code 16. tsm_core gained its base port, and the layout gives the base star a pad of its own (``layout/README.md``).

The stretch row of 2.5 C was the aim. Each attempt below was measured with CI's 30 samples at its seed, on the extracted core, after trim, with ``signoff sim signoff/sietempmonitor.toml trim --corner tt,ss_cold,ff_hot --samples 30`` on a scratch copy.

.. list-table:: Attempts at the 2.5 C stretch row, mean +/- 3 sigma at the worst corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Copy
     - tt
     - ss_cold
     - ff_hot
   * - commit fd15ea0, as CI ran it
     - not recorded
     - +3.87 / -3.04 C
     - not recorded
   * - 1. R1's coefficient alone
     - +2.71 / -2.88 C
     - +3.01 / -3.04 C
     - +2.96 / -2.67 C
   * - 2. R1's coefficient and the base lift (merged)
     - +2.12 / -2.66 C
     - +2.09 / -2.67 C
     - +2.60 / -2.59 C
   * - 3. as 2, with the op-amp load at 150/20 a side and the second stage at 120/2
     - +2.31 / -2.43 C
     - +2.55 / -2.49 C
     - +2.54 / -2.51 C

CI's record of fd15ea0 keeps only its worst corner. Attempt 3 misses by 0.05 C, and the load of twice the area costs start-up time: the core settles 20.2 us after 1.62 V at ss_cold against 15.4 us, with 25 us allowed by ``core_settle``. It was not merged. By the attribution above the pnp pair and the quantisation leave about 0.87 K of sigma at 125 C, 2.6 C at three sigma, so a 30-sample draw can fall under 2.5 C but the population does not.

``make trim-200`` on commit 3b28950 (200 samples at seed 2, extracted core, after trim) took 68 min on four cores.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ff_hot
     - +0.176 C
     - 0.960 C
     - +3.054 C
     - -2.703 C
   * - ss_cold
     - +0.023 C
     - 0.979 C
     - +2.959 C
     - -2.913 C

The mean fell from +0.70 and +0.38 C to +0.18 and +0.02 C, and sigma from 0.97 and 1.06 C to 0.96 and 0.98 C. The 3.0 C goal is met at ss_cold and missed by 0.05 C at ff_hot, so it stays in ``signoff/pending``. One sample of 400 lies beyond 2.5 C. The load of twice the area is the next cut, once its start-up cost is paid for.

R1's coefficient rests on the ngspice model of res_high_po, whose head has no temperature coefficient. Finding 17 of ``doc/design_review.rst`` records what the kit's generic model, which gives the head one, would do to the nominal error.

The copy stack moved into tsm_ptat
----------------------------------

The copy's three 80/20 lvt sources and its 20/2 cascode moved from tsm_mirror into tsm_ptat, after stacks a and b, so that the three stacks can be drawn as one common-centroid array (finding 32 of ``doc/design_review.rst``). The circuit is the same. ptat and the nominal trim (``--samples 0``) at the three corners give the same figures to the last digit before and after the move (commit eeb82a8).

What moved is the order of the mismatch draws. ngspice draws each device's mismatch in netlist order, and the copy now draws inside tsm_ptat, before the lift, R1, tsm_core and tsm_amp, so every device from the lift onwards takes other numbers at the same seed. Every sample at CI's seed is therefore a new part. The ripple filters that came after add MIM capacitors, which carry no mismatch, and one res_high_po at the end of tsm_follower, so they move only the follower's own draws.

CI's 30 samples, on the extracted core, after trim (``signoff sim signoff/sietempmonitor.toml trim --corner tt,ss_cold,ff_hot --samples 30`` on commit eeb82a8, and CI itself on the earlier commit ca51eed):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - copy in tsm_mirror (ca51eed)
     - +3.11 / -2.83 C
     - +2.80 / -2.55 C
     - +2.43 / -1.58 C
   * - copy in tsm_ptat (eeb82a8)
     - +3.09 / -2.94 C
     - +3.05 / -2.23 C
     - +3.54 / -2.98 C

The worst corner moved from tt to ff_hot, and ff_hot's sigma rose from 0.67 to 1.09 C. With 30 samples a sigma carries about 13 % of its own sampling error, and the draws are new, so we took the groups apart again rather than read the change as the move's.

``python3 -m bench.attribution attribute --groups pnp,sources,copy,pair,load,follower --corner ff_hot --samples 40 --full-samples 40 --seed 2`` on commit eeb82a8, and the pnp group again at seed 3, with R1 from the string's unit and the copy in tsm_ptat. The table sets the sigma of each group's share at 125 C after the ideal trim beside the same figure of the head of the design above (earlier R1, copy in tsm_mirror, seed 2), schematic throughout.

.. list-table:: Sigma of each group's share at 125 C, ff_hot, schematic, after trim
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - Earlier R1, seed 2
     - R1 of string units, seed 2
     - R1 of string units, seed 3
   * - pnp pair
     - 0.732
     - 0.442
     - 0.595
   * - core sources with their cascodes
     - 0.441, 0.157 with the base lift
     - 0.134
     - not run
   * - copy stack
     - 0.079
     - 0.067
     - not run
   * - op-amp input pair
     - 0.150
     - 0.140
     - not run
   * - op-amp load
     - 0.259
     - 0.298
     - not run
   * - follower
     - 0.198
     - 0.251
     - not run
   * - trim quantisation
     - 0.482
     - 0.438
     - 0.535
   * - total after the ideal trim
     - 0.800
     - 0.766
     - 0.727
   * - total after the real trim
     - 0.956
     - 0.816
     - 0.913

Every share but the pnp pair's agrees with the earlier one within twice the sampling error of a sigma from 40 samples (11 %), once the base lift's cut of the sources is counted. The pnp pair's share came out lower at both seeds, 0.44 and 0.60 K against 0.73 K, where the kit's tie of XTI to the Is draw predicts about 0.62 K. Its two new figures differ by as much as either differs from the earlier one, so we read the spread as sampling and not as an effect of R1, which holds no pnp. The total after the ideal trim is 0.73 to 0.77 K against 0.80 K. The attribution of the earlier R1 therefore still holds: the pnp pair and the quantisation are the floor, the op-amp load and the follower come next, and the copy stack is worth under 0.1 K at 125 C.

``make trim-200`` on commit 3f58f66, with the copy in tsm_ptat and the ripple filters (200 samples at seed 2, extracted core, after trim), took 41 min on four cores while CI ran beside it.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ff_hot
     - +0.225 C
     - 0.979 C
     - +3.160 C
     - -2.711 C
   * - ss_cold
     - +0.201 C
     - 1.002 C
     - +3.208 C
     - -2.806 C

Against the same run on commit 5bdc1f4 (+3.05 / -2.70 C at ff_hot, +3.15 / -2.98 C at ss_cold) the extremes moved by 0.17 C or less and sigma by under 0.03 C. Three samples of 400 lie beyond 2.5 C. So neither the move nor the new draws changed the population, and the 3.0 C goal stays missed by 0.16 to 0.21 C.

``make trim-200`` on commit 7b6ba3e, with tsm_ptat, tsm_amp and tsm_mirror drawn and simulated from their extraction beside tsm_core (200 samples at seed 2, after trim), took 57 min on six cores, while CI ran beside it for its last 37 min.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ff_hot
     - +0.275 C
     - 0.932 C
     - +3.072 C
     - -2.521 C
   * - ss_cold
     - +0.047 C
     - 0.963 C
     - +2.935 C
     - -2.841 C

An extracted block holds every finger as a device of its own with its own mismatch draw, so every sample at the seed is a new part again. Against the schematic blocks of commit 3f58f66 the sigma fell by 0.04 to 0.05 C, about the sampling error of a sigma from 200 samples (5 %), and the means moved by 0.05 and 0.15 C. No sample of the 400 lies beyond 2.4 C. We read the drawing as leaving the population where it was. ss_cold now meets the 3.0 C goal, and ff_hot misses it by 0.07 C.

``make trim-200`` on commit 558a98a, with all six blocks drawn and simulated from their extraction (200 samples at seed 2, after trim), took 77 min on five cores while other runs shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ff_hot
     - +0.224 C
     - 0.910 C
     - +2.955 C
     - -2.507 C
   * - ss_cold
     - +0.111 C
     - 0.973 C
     - +3.031 C
     - -2.809 C

Against four blocks drawn (commit 7b6ba3e) the extremes moved by 0.12 C or less and the sigma by 0.02 C, within the sampling error of 200 samples. No sample of the 400 lies beyond 2.5 C. ff_hot now meets the 3.0 C goal and ss_cold misses it by 0.03 C.

At 125 C the sigma after the ideal trim is 0.73 and 0.74 C, as in the attribution above, and after the real trim 0.87 and 0.90 C. CI's 30 samples on the same commit give 0.86 C after the ideal trim at ff_hot but 1.06 C after the real one, +3.72 C at mean + 3 sigma. Those 30 drew more of the quantisation than the 200 did, and a sigma from 30 samples is uncertain by about 13 %.

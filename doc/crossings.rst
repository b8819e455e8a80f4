Crossings and supply ramps
==========================

The lock's three corners pair slow devices with cold, low supply and high resistors, and fast devices with hot, high supply and low resistors. We also ran every block's shortest bench once where the specification's ranges cross. Every figure here is from the schematic netlists with the extracted tsm_core, before trim at code 16, with no mismatch. The runs were made on commit 312dda4, with the common base lift and R1's coefficient.

Crossings
---------

``make crossings`` runs ptat, codes, core_loop, settle, follower_loop, startup (both ramps) and psrr on the corners of ``bench/crossings.toml``, which includes the main configuration. psrr and the crossing ss_hot_res_high came later, so the second table below has no row for that crossing and no rejection column, and their runs have a section of their own.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 14 18

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low_supply
     - ss
     - 1.62 V
     - 125 C
     - typical
   * - ss_hot_res_high
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ff_cold_high_supply
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - tt_res_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_res_low
     - tt
     - 1.8 V
     - 27 C
     - low
   * - ss_res_low
     - ss
     - 1.62 V
     - -40 and 125 C
     - low
   * - ff_res_high
     - ff
     - 1.98 V
     - -40 and 125 C
     - high

The ptat bench sweeps -40 to 125 C at each crossing whatever its nominal temperature. The other benches ran at the temperatures in the table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 10

   * - Crossing
     - Slope (mV/K)
     - Nonlinearity (C)
     - Op-amp margin (mV)
     - Largest supply current (uA)
     - Core loop margin (deg)
     - Follower margin (deg)
     - Settling error (mV)
     - Trim law (steps)
   * - ss_hot_low_supply
     - 1.8023
     - 0.076
     - 133.0
     - 40.6
     - 75.3
     - 76.3
     - 0.023
     - 0.002
   * - ff_hot_low_supply
     - 1.8001
     - 0.129
     - 144.2
     - 37.1
     - 73.3
     - 76.1
     - 0.027
     - 0.005
   * - ff_cold_high_supply
     - 1.8003
     - 0.121
     - 145.1
     - 37.5
     - 74.1
     - 79.3
     - 0.007
     - 0.005
   * - tt_res_high
     - 1.7995
     - 0.073
     - 173.8
     - 32.2
     - 80.1
     - 80.6
     - 0.067
     - 0.004
   * - tt_res_low
     - 1.8049
     - 0.079
     - 128.4
     - 50.2
     - 67.4
     - 72.4
     - 0.001
     - 0.003
   * - ss_res_low
     - 1.8056
     - 0.085
     - 106.4
     - 52.5
     - 67.9
     - 72.8
     - 0.015
     - 0.018
   * - ff_res_high
     - 1.7981
     - 0.152
     - 138.2
     - 31.1
     - 79.0
     - 76.9
     - 0.129
     - 0.005

At ss_res_low and ff_res_high the margins and errors are the worse of -40 and 125 C. The start-up settles everywhere. On the 100 us ramp the output is at most 0.003 C off 50 us after the supply reaches 1.62 V and the core settles within 12.2 us of it. On the 1 us ramp the error is at most 0.025 C and the core settles within 26.0 us (ff_res_high at 125 C).

Every row of the specification holds at the crossings except the supply current, which reaches 52.5 uA at ss_res_low and 125 C, 50.2 uA at tt_res_low and 125 C and 40.6 uA at ss_hot_low_supply. The specification bounds the supply current at the typical corner only, so this is recorded and not mended (design review, finding 16).

Two crossings failed on the way and were mended.

- At ss_res_low the op-amp's tail sink had -20.9 mV of margin before the input pair was reshaped (doc/failures.rst). It had 64.1 mV after, and with the base lift it has 106.4 mV.
- At ss_hot_low_supply one point of the temperature sweep converged to a false operating point with the extracted core, which gave 91 C of nonlinearity. The simulations now run with larger iteration limits (doc/failures.rst).

Both cases now run in the project rows opamp_margin and nonlinearity only at the lock's corners, so ``make crossings`` stays the record for them.

Supply ramps
------------

``make ramp-1ms`` runs the startup bench on a 1 ms ramp at the lock's corners.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 22

   * - Corner
     - Error 50 us after 1.62 V (C)
     - Core settled after 1.62 V (us)
     - Reference settled after 1.62 V (us)
   * - tt
     - 0.060
     - 0
     - 0
   * - ss_cold
     - 0.000
     - 0
     - 0
   * - ff_hot
     - 0.030
     - 0
     - 0

The core and the reference settle before the supply reaches 1.62 V. The error on this ramp is taken while the supply is still rising, 90 mV short of its final value at tt, so the output is still following it. At ss_cold the final supply is 1.62 V itself.

``make startup-forced`` releases the core loop from pgate at vss and dp at vdd on a steady supply, a state that the start-up no longer creates. The core current then settles within 1 % after 51.3 us at ss_cold and 37.9 us at tt, and the output within 0.5 C after 57.7 us and 42.9 us, with the core current peaking at 6.7 and 7.8 times its final value. Before the base lift it took 79.4 us and 48.8 us. Recovery from that state is set by the first stage's slew through the Miller capacitor, and it is recorded here, not bounded by a row.

Supply current and power-down at the 125 C crossings
----------------------------------------------------

The tables above were run on commit 312dda4 and were not rerun for the second release. The follower's cut, R1 from the string's unit, the vtap capacitor and the power-down changed the supply current and the start-up, so we reran the startup bench and the power-down bench at the 125 C crossings on the netlists of commit 5bdc1f4. The startup bench ran as ``signoff sim bench/crossings.toml startup`` at the fixed crossings and, with ``--at temp=125``, at the resistor crossings. The power-down bench ran as ``make off-current-crossings``. All are schematic blocks with the extracted tsm_core, before trim, at code 16.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 16 14

   * - Crossing at 125 C
     - Supply current (uA)
     - Error 50 us after 1.62 V, 1 us ramp (C)
     - Core settled, 1 us ramp (us)
     - Off current (nA)
   * - ss, 1.62 V, typical resistors
     - 32.3
     - 0.021
     - 12.0
     - 28
   * - ff, 1.62 V, typical resistors
     - 29.8
     - 0.013
     - 18.7
     - 54
   * - ss, 1.62 V, low resistors
     - 41.5
     - 0.002
     - 11.6
     - 28
   * - tt, 1.8 V, low resistors
     - 39.8
     - 0.002
     - 8.2
     - not run
   * - ff, 1.98 V, high resistors
     - 25.1
     - 0.130
     - 25.5
     - not run

The crossing of slow devices, 1.62 V and low resistors draws 41.5 uA, above the 40 uA of the specification, and stays listed in ``signoff/pending``. The reference's current rises with temperature and falls with resistance, and the follower now takes 9.5 of its units, so the rest of the cut that finding 27 asks for would come from a reference that rises less over temperature and resistor corner. The start-up at ff, 1.98 V, 125 C with high resistors is the slowest recorded on the 1 us ramp, still within 0.13 C at 50 us against the 0.5 C of the rows' corners. The wake-up after en rises takes 28.0, 31.5 and 21.7 us at the three crossings of the power-down run.

With all six blocks drawn, on commit 12aca4d, we reran the startup bench at the two low-resistor crossings at 125 C (``signoff sim bench/crossings.toml startup --corner ss_res_low,tt_res_low --at temp=125``) and ``make off-current-crossings``, before trim at code 16.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 16 14 14

   * - Crossing at 125 C
     - Supply current (uA)
     - Error 50 us after 1.62 V, 1 us ramp (C)
     - Core settled, 1 us ramp (us)
     - Off current (nA)
     - Wake-up (us)
   * - ss, 1.62 V, typical resistors
     - not run
     - not run
     - not run
     - 28
     - 22.7
   * - ff, 1.62 V, typical resistors
     - not run
     - not run
     - not run
     - 54
     - 34.2
   * - ss, 1.62 V, low resistors
     - 41.3
     - 0.003
     - 15.1
     - 28
     - 27.9
   * - tt, 1.8 V, low resistors
     - 39.7
     - 0.002
     - 10.0
     - not run
     - not run

The crossing of slow devices, 1.62 V and low resistors still draws more than 40 uA, 41.3 uA against 41.5 uA on the schematic blocks.

Supply rejection at the crossings
---------------------------------

Once the psrr bench swept to 100 MHz and the follower's well moved onto its RC filter, we ran psrr alone at every crossing, as ``make crossings`` runs it: ``signoff sim bench/crossings.toml psrr`` at the fixed crossings, and with ``--at temp=-40,125`` at ss_res_low and ff_res_high. The runs were made on commit ab1caa0, schematic blocks with the extracted tsm_core, before trim at code 16. The least rejection is over 100 Hz to 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Crossing
     - 1 kHz (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
     - 100 MHz (dB)
     - Least (dB)
   * - ss_hot_low_supply
     - 67.3
     - 44.6
     - 37.2
     - 35.9
     - 26.7
   * - ss_hot_res_high
     - 65.8
     - 53.3
     - 37.0
     - 36.4
     - 27.5
   * - ff_hot_low_supply
     - 70.5
     - 45.2
     - 40.5
     - 40.0
     - 28.3
   * - ff_cold_high_supply
     - 76.2
     - 41.2
     - 41.4
     - 50.3
     - 29.4
   * - tt_res_high
     - 71.2
     - 45.6
     - 42.3
     - 44.9
     - 28.1
   * - tt_res_low
     - 78.0
     - 36.3
     - 39.9
     - 42.9
     - 25.6
   * - ss_res_low, -40 C
     - 73.3
     - 33.9
     - 39.1
     - 40.2
     - 23.6
   * - ss_res_low, 125 C
     - 68.4
     - 38.4
     - 37.1
     - 35.2
     - 25.8
   * - ff_res_high, -40 C
     - 72.4
     - 43.5
     - 42.6
     - 51.4
     - 30.5
   * - ff_res_high, 125 C
     - 71.9
     - 46.7
     - 43.0
     - 47.1
     - 28.8

Every crossing holds the rows' 26 dB at 1 MHz and 20 dB least. The least lies between 140 and 220 kHz everywhere, where vtap's own path sets it, and the worst is 23.6 dB at ss_res_low and -40 C. Before the well filter, on commit eeb82a8, ss_hot_res_high gave 17.4 dB at 10 MHz and 1.0 dB near 70 MHz (``doc/failures.rst``).

At ss_hot_res_high we also ran settle, follower_loop and ripple on ab1caa0, with the schematic blocks and the extracted core. The loaded margin is 78.3 degrees and the ripple shift at most 0.11 mV, but the settling error is 0.554 mV at code 16 against the 0.3 mV row. It was 0.629 mV there on eeb82a8, before the well filter and the ripple filters. vout overshoots by 177 mV some 0.3 us after the switch closes, and the sample is still recovering 1 us after. The drawn macro misses the row at this crossing by more than that view, most at code 31, while the lock's three corners give 0.061 to 0.070 mV (``make datasheet-runs`` on commit c729fdf, all six blocks extracted, before trim, ``doc/datasheet.md``). The crossing is recorded here and in ``signoff/pending``, and not mended.

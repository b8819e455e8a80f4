Crossings and supply ramps
==========================

The lock's three corners pair slow devices with cold, low supply and high resistors, and fast devices with hot, high supply and low resistors. We also ran every block's shortest bench once where the specification's ranges cross. Every figure here is from the schematic netlists with the extracted tsm_core, before trim at code 16, with no mismatch.

Crossings
---------

``make crossings`` runs ptat, codes, core_loop, settle, follower_loop and startup (both ramps) on the corners of ``bench/crossings.toml``, which includes the main configuration.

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
     - 1.7882
     - 0.153
     - 109.4
     - 39.2
     - 60.0
     - 76.3
     - 0.016
     - 0.002
   * - ff_hot_low_supply
     - 1.7860
     - 0.122
     - 144.3
     - 35.8
     - 60.3
     - 76.1
     - 0.029
     - 0.005
   * - ff_cold_high_supply
     - 1.7862
     - 0.124
     - 145.2
     - 36.2
     - 61.7
     - 79.3
     - 0.008
     - 0.005
   * - tt_res_high
     - 1.7858
     - 0.141
     - 160.4
     - 31.1
     - 67.5
     - 80.6
     - 0.067
     - 0.004
   * - tt_res_low
     - 1.7899
     - 0.158
     - 87.2
     - 48.4
     - 52.1
     - 72.4
     - 0.002
     - 0.003
   * - ss_res_low
     - 1.7907
     - 0.165
     - 64.1
     - 50.7
     - 51.6
     - 72.8
     - 0.011
     - 0.004
   * - ff_res_high
     - 1.7844
     - 0.117
     - 138.2
     - 30.0
     - 66.9
     - 76.9
     - 0.130
     - 0.006

At ss_res_low and ff_res_high the margins and errors are the worse of -40 and 125 C. The start-up settles everywhere. On the 100 us ramp the output is at most 0.002 C off 50 us after the supply reaches 1.62 V and the core settles within 9.8 us of it. On the 1 us ramp the error is at most 0.006 C and the core settles within 23.3 us (ff_res_high at 125 C).

Every row of the specification holds at the crossings except the supply current, which reaches 50.7 uA at ss_res_low and 125 C and 48.4 uA at tt_res_low and 125 C. The specification bounds the supply current at the typical corner only, so this is recorded and not mended (design review, finding 16).

Two crossings failed on the way and were mended.

- At ss_res_low the op-amp's tail sink had -20.9 mV of margin before the input pair was reshaped (doc/failures.rst). It now has 64.1 mV.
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
     - 0.056
     - 0
     - 0
   * - ss_cold
     - 0
     - 0
     - 0
   * - ff_hot
     - 0.025
     - 0
     - 0

The core and the reference settle before the supply reaches 1.62 V. The error on this ramp is taken while the supply is still rising, 90 mV short of its final value at tt, so the output is still following it. At ss_cold the final supply is 1.62 V itself.

``make startup-forced`` releases the core loop from pgate at vss and dp at vdd on a steady supply, a state that the start-up no longer creates. The core current then settles within 1 % after 79.4 us at ss_cold and 48.8 us at tt, and the output within 0.5 C after 85.8 us and 53.3 us, with the core current peaking at 5.1 and 5.3 times its final value. Recovery from that state is set by the first stage's slew through the Miller capacitor, and it is recorded here, not bounded by a row.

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
     - Sources of 4800 um2 each at Vov near 0.3 V. Rlift is no larger than the 0.7 V common mode at 125 C needs (66 kOhm, so the multiplier is 2.9).
     - trim, 30 samples at every corner. core_loop and startup at every corner for the pgate load that the sources add.
   * - 4
     - The kit applies the pnp Is mismatch to XTI as well, so part of it survives the 27 C trim.
     - serious
     - Kept in the budget. Q1 stays one centre unit, so the 2.5 C stretch row is out of reach by analysis.
     - trim at every corner. The model's yield prediction is listed in ``signoff/pending``.
   * - 5
     - Short trim segments are mostly head resistance, which has no temperature coefficient, so the tap ratio drifts with code.
     - minor
     - One res_high_po unit (1.41/3.5) throughout. R1 is 25.5 units as two parallel strings of 51, and tap k is 234 + k units.
     - codes at every corner holds all 32 codes to the trim law. ptat at codes 0 and 31 is a recorded run outside CI (``make ptat-codes``).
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

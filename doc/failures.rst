Design failures
===============

Each note is a failure met while the first whole circuit was brought up at tt and checked at ss_cold and ff_hot, or later while its review findings were mended, tsm_core was drawn, the model was built and tsm_ptat, tsm_amp and tsm_mirror were drawn, with its cause and the fix that is now in the netlists or the layout script. Every figure here comes from the schematic, unless a note names the extracted core, either from ``signoff sim`` on one bench at one corner or from a scratch ngspice deck of one block. Figures are before trim, except the trim error, which is after the one-point trim over 30 mismatch samples.

Slope at code 16 on the edge of its row
---------------------------------------
With R1 of 25 units and tap k at 235 + k units, the slope at code 16 was 1.833 mV/K in a scratch sweep at tt, against 1.764 to 1.836.

- Cause: delta-VBE of the kit's pnp pair rises about 2 % faster than ln 8 times kT/q. A later run of the pair alone with one effect of the kit's model taken out at a time (``doc/mismatch.rst``) puts it on the reverse Early effect (+1.4 %) and high injection (+0.6 %), with the ideality drift adding 0.2 % and the beta difference between the centre unit and the outer units taking 0.3 % off.
- Fix: R1 is 25.5 units (two parallel strings of 51) and tap k is 234 + k units. Tap 16 is then 250 units, so the slope lands near 1.79 mV/K and one step is exactly 1/250.

Core loop unstable with a small Miller capacitor
------------------------------------------------
The first op-amp, with a 3.2 pF Miller capacitor and a 2 uA second stage, gave a phase margin of -12 degrees at tt in the core_loop bench.

- Cause: pgate carries some 80 pF of source gate area, so the second-stage pole sat below the crossover.
- Fix: second stage at 4 uA, Miller capacitor of 15.5 pF and about 140 kOhm in series, which puts a left-half-plane zero below the pgate pole.

Trim error over its limit
-------------------------
The first trim run at tt gave 4.28 C (mean plus three sigma of 30 samples) against 4.0 C.

- Cause: we switched off the mismatch of one group at a time (by the kit's mult parameter, in scratch copies) and found the op-amp pair, the core sources and the pnp units each worth 0.5 to 0.6 K sigma after an ideal trim. The op-amp pair had 600 um2 a side, and Rlift of 82 kOhm multiplied the sources' mismatch by 3.5.
- Fix: pair of 2400 um2 a side, and Rlift cut to 66 kOhm, which still lifts the input to 0.7 V at 125 C. The same run then gave 3.03 C.

Tail sink close to the edge of saturation
-----------------------------------------
The ptat bench printed an op-amp margin of 17 mV at 125 C at tt.

- Cause: the pair at W/L 6 a side needed too much VGS for na of 0.73 V at 125 C.
- Fix: W/L 24 a side, deeper in weak inversion, at the same area.

Large op-amp load slowed the core's start-up
--------------------------------------------
A load of 6000 um2 a side, tried to cut its share of the offset, made the core settle 157 us after the supply reached 1.62 V at ss_cold.

- Cause: the pair's 0.5 uA must charge the load's gate area on dn before the mirror works, which took tens of microseconds.
- Fix: the load stays at 1500 um2 a side.

Bias reference started late in the macro
----------------------------------------
On the 100 us ramp the reference came up 91 us after the supply reached 1.62 V at ss_cold, although the block alone had started at once.

- Cause: the beta multiplier's NMOS cascode takes its gate (ncas) from a branch that carries no current until pbias has fallen, so the start-up's injection into nbias alone did not close the loop. The start-up's pfet_01v8 pull-up also passed only pA at ss, -40 C, 1.62 V, so the kick released early.
- Fix: the start-up lifts ncas as well as nbias, and its pull-up is three lvt devices of 0.42/20 in series gated by nbias.

Core start-up released before the core ran
------------------------------------------
The first core start-up sensed na and released once na passed about 0.5 V. At ss_cold the core then took 60 to 90 us to settle.

- Cause: at -40 C a pnp holds VEB near 0.7 V on a few nA, so na stayed high on capacitor discharge while the sources were off. The op-amp's second stage also fought the pull on pgate through the Miller capacitor.
- Fix: the start-up senses a 1/63 copy of the sources' current, and while it acts it also holds the op-amp's dp node high. The core now settles 34 us after 1.62 V at ss_cold.

Start-up leakage shifted the core current at 125 C
--------------------------------------------------
With an lvt device holding dp high, the core current at ff_hot moved by 0.5 % when the start-up was added.

- Cause: the lvt device's off-state leakage into dp at 125 C acts as an offset of about 0.3 mV.
- Fix: that device is a standard-VT pfet_01v8, which restored the core current.

Trim tree leakage
-----------------
Switches of 2/0.5 leaked 3 nA from the taps at 125 C, 0.11 % of the string current, worth 0.48 K at code 16 and 0.32 K of nonlinearity.

- Cause: junction leakage along the diffusion edges of 62 switches, all drawn from the string.
- Fix: switches of 0.42/0.25, which leak about 0.9 nA. The residual costs 0.08 to 0.10 K of nonlinearity.

Follower overshoot after the sampling kick
------------------------------------------
With a 6 uA tail, a 10 uA class-A output and 3.2 pF of Miller capacitance, the sampled error was 0.30 mV at ss_cold.

- Cause: the class-A pull-up was below the tail current times (1 + 2 pF / Cc), so after the kick the output stage turned off and vout overshot by about 200 mV.
- Fix: tail 4 uA, output 12 uA, Cc 1.6 pF, which gives 0.027 mV at ss_cold.

Follower phase margin at ff_hot
-------------------------------
The loaded phase margin fell to 43 to 51 degrees at ff_hot.

- Cause: the output stage, ratioed to the long-L mirror for low systematic offset, has a low gm, so the output pole sat near the crossover.
- Fix: a 33 kOhm nulling resistor puts the zero on that pole. The loaded margin is now 70 degrees at ff_hot.

Bias start-up stalled by a PMOS cascode
---------------------------------------
A PMOS cascode on the beta multiplier, biased from the shared pcas, stayed off after the kick released, so the reference reached 1 % only 67 us after 1.62 V at ss_cold.

- Cause: pcas itself comes from the reference, with about 1 pF of cascode gates on it.
- Fix: only the NMOS cascode is kept, with its gate from a branch of its own.

Kit model abort on a narrow long pfet_01v8
------------------------------------------
pfet_01v8 of W 0.42 and L 20 stops the ss corner with a negative pclm, and the ff corner does the same at W 0.55 for L of 8 or 15.

- Cause: the kit's binned parameters at those sizes.
- Fix: such devices are avoided. The bias start-up uses lvt devices of 0.42/20, which run at every corner.

Core loop slow to leave its own start-up state
----------------------------------------------
On a 1 us supply ramp at ss_cold the output was still 0.51 C off 50 us after the supply reached 1.62 V, and on the 100 us ramp the core took 34.1 us of its 50 us (startup bench, schematic).

- Cause: the start-up dragged pgate to vss while it held dp at vdd. After release dp had to slew down through the 15.5 pF Miller capacitor on the pair's sub-microamp current, so the loop overshot to 3.6 times its current and recovered slowly. Released from that state on a steady supply, the core needs 79 us at ss_cold and 49 us at tt (``make startup-forced``, schematic).
- Fix: the start-up moved into tsm_amp. While a 1/16 copy of the sources is dark it sinks 2.5 bias units from dn, which the load mirrors into dp, so the Miller integrator ramps pgate down with dp and dn near their running levels. A switched boost of ten units on pgate keeps the second stage in control during the ramp. The core now settles 12.9 us after 1.62 V at ss_cold on the 100 us ramp and 24.9 us on the 1 us ramp.

Start-up that injected into the core's inputs
---------------------------------------------
A first repair injected current into na and nb. The core then took 54 us to settle at ss_cold on the 1 us ramp.

- Cause: dn starts at vdd, so the pair had to discharge the load's gate area before the mirror worked, and pgate moved the wrong way meanwhile.
- Fix: the start-up pulls dn toward its running level through a switched sink instead.

Overshoot from a strong clamp
-----------------------------
With a larger clamp sink, or with dp lifted directly, the core current peaked at 2 to 4 times its final value and settled 29 to 35 us after 1.62 V at ss_cold.

- Cause: once the ramp asked for more current than the second stage's sink could draw from pgate's 80 pF, dp railed and pgate kept falling after release.
- Fix: the switched boost on pgate, in a 4 to 1 ratio to the clamp, keeps the second stage out of saturation during the ramp.

Start-up switches on the wrong side
-----------------------------------
With the boost switch next to pgate, release stepped pgate up and the start-up fired twice. With the clamp switch below its sink, charge leaking from dn after release left the core 20 ppm high for over 100 us.

- Fix: the clamp's switch sits next to dn and the boost's switch below its sink.

Core op-amp tail out of saturation
----------------------------------
The tail sink xmt had 22.7 mV of Vds - Vdsat at ff_hot, and -21 mV at ss, 1.62 V, 125 C with resistors low, where nonlinearity rose to 0.188 C (ptat bench, schematic).

- Cause: the input pair at W/L 24 a side needed about 0.43 V of VGS at 125 C, which left the tail too little of na's 0.69 V.
- Fix: the pair keeps its 2400 um2 a side at W/L 267 (two halves of 400/3), deeper in weak inversion. The op-amp margin is now 109.6 mV at ff_hot (CI, extracted core) and 64.1 mV at the resistor crossing (``make crossings``, extracted core), and nonlinearity fell by 0.016 to 0.026 C, since the tail had been squeezed at tt too.

DC sweep converged to a false point with the extracted core
False operating point in a sweep with the extracted core
--------------------------------------------------------
With the extracted tsm_core, the ptat bench at ss, 1.62 V with typical resistors gave one point 170 mV off at -15 C, and the points after it rang about the true curve (nonlinearity 91 C, ``make crossings``).

- Cause: in that sweep Newton fails at nearly every point, and ngspice falls back to gmin stepping. With the default iteration limits one fallback ended on a point that met the tolerances but not the circuit, with na and nb 0.56 mV apart. The schematic pair of four devices converged there, while the 80 drawn fingers did not. Tighter tolerances alone (reltol down to 1e-7) did not cure it.
- Fix: every simulation runs with itl1 and itl2 of 500 (``[spice]`` in ``signoff/sietempmonitor.toml``). The same sweep is then smooth, at about 1.7 times the run time. A false point still shows as a large nonlinearity or trim error, never as a pass.

Layout: p implant over the whole pnp field
------------------------------------------
Magic reported diff/tap.11 and licon.7 in every pnp unit, although LVS matched.

- Cause: the substrate ring's psdm was drawn as one solid box, which turned the bases' n-tap rings p-type.
- Fix: psdm is drawn as a ring.

Layout: pair fingers too far from a tap
---------------------------------------
Magic's LU.2 flagged the middle of both pair rows with 30 um fingers.

- Cause: the row centres lay about 19 um from the nearest p-tap.
- Fix: 20 um fingers and a tap strip between the rows, at most 13.6 um from a tap, which an assertion in the script keeps.

Layout: implant and via spacing
-------------------------------
KLayout's deck flagged nsdm.1 between each dummy and the pair diffusion (0.15 um against 0.38 um), and via2.2 on 0.195 um gaps.

- Cause: separate nsdm boxes per device, and via2 cut edges rounded to the 5 nm grid one by one.
- Fix: one nsdm covers each row, and cut arrays are laid out in database units.

Base lift fed from pgate latched
--------------------------------
A first base-lift copy (scratch, for the mismatch cuts) fed the common base node from a small copy of the core sources. Its operating point latched with the bases at 1.33 V and the core current at 2 nA.

- Cause: with pgate low, the pgate-driven feed kept raising the bases and emitters until the core sources had no headroom left.
- Fix: the lift in the scratch copy is fed from one pbias unit, which does not depend on the core loop.

Larger op-amp load against the start-up and the offset
------------------------------------------------------
In scratch copies of the design before the start-up repair, a load of twice the area (150/20 a side) left the output 0.94 C off at 50 us at ss_cold. Without a second stage grown to match, the nominal error at ff_hot and 125 C rose to 0.78 C. A stacked load of the same area raised the load's share of the spread from 0.26 to 0.40 K.

- Cause: the doubled gate area on dn is charged by the pair's current at start-up, the load and the second stage no longer had equal current densities, and the stacked load runs at a quarter of the W/L.
- Fix: the load stays at 75/20 a side. The larger load waits until it can be checked against the new start-up.

Trim error over its limit at another seed
-----------------------------------------
On commit fd15ea0, 40 mismatch samples of the trim bench at seed 3 gave mean + 3 sigma of +4.35, +4.45 and +4.32 C at tt, ss_cold and ff_hot (extracted core, after trim) against 4.0 C, while CI's 30 samples gave 3.87 C.

- Cause: a nominal part kept +0.67 to +0.83 C after trim, from delta-VBE growing faster than PTAT, and that mean sat under a sigma of 1.15 to 1.20 C, of which the core sources' mismatch dropping across the branch lift resistors was 0.4 to 0.6 K.
- Fix: R1's temperature coefficient against the string and the common base lift (``doc/mismatch.rst``). The same 30 samples as CI then give 2.67 C at the worst corner.

Base plate tied to vss through an unwired unit
----------------------------------------------
Once the pnp bases had a port of their own, the planted fault that draws one Q8 unit as a dummy stopped extraction, with the ports base and vss shorted.

- Cause: the base plate had holes only round the emitters of Q1 and Q8. Over a unit left out of Q8 it lay on the kit's emitter plate, which the dummy's li1 ties to the substrate.
- Fix: the plate has a hole round each of the nine emitters of the 3 x 3 block, wired or not.

Reference start-up fighting the power-down
------------------------------------------
Parking nbias at vss with en low would have kept tsm_bias's start-up raising kick, and kick turns on xms3 from pbias to nbias against the park switches. The plan's review puts this at 40 to 70 uA over the corners.

- Cause: the start-up's pull-up chain sees nbias low and takes it for a dead reference.
- Fix: xms5 opens the pull-up chain and xms6 holds kick at vss while en is low. The planted fault ``bias_startup_ungated`` removes both, and off_current then reads 54.0 to 72.2 uA over the three corners (CI's fault run on commit 9922444, schematic).

Op-amp tail parked at vss
-------------------------
With the core op-amp's tail parked at vss, the off current was 0.38 uA (powerdown bench, schematic).

- Cause: ea and nb stay at 0.2 to 0.3 V while off and fall slowly, so the input pair conducted from them into the parked tail.
- Fix: the tail is parked at vdd, with the pair's drains.

Slow parks on dp and dn
-----------------------
With 0.42/4 devices parking dp and dn, the core settled late after short en pulses, and the wake-up took 44.3 us at its worst (powerdown bench, schematic).

- Cause: dn carries the load's 25 pF. A weak park left dp and dn apart after a short pulse, and the loop first had to undo that.
- Fix: 4/0.5 parks on dp and dn, matched.

Parks at the shortest length
----------------------------
Park devices of L = 0.15 leaked 13 to 42 nA (powerdown bench, schematic).

- Cause: subthreshold leakage of the short channel at 125 C.
- Fix: every park is at least 0.5 um long.

Follower's input pair against the supply at 10 MHz
--------------------------------------------------
Once the follower's tail was cut to 2.5 uA for the supply current, its 240 um2 input pair left the least supply rejection over 100 Hz to 10 MHz at 19 dB (psrr bench, schematic), against the 20 dB row.

- Cause: the pair's body goes to vdd, so the well couples ripple into the tail, vtap and d2 in proportion to the gate area, and the smaller tail no longer swamps it.
- Fix: the pair is 160/1 a side, 160 um2. Its VT spread rises from 0.7 to 0.86 mV sigma, inside the follower's budget.

Classic fixed-width resistor models stop the description runs
-------------------------------------------------------------
``make descriptions`` failed at ss_cold and ff_hot under the classic library's fixed-width res_high_po models, with "out of range for ^" in the units' behavioural resistors.

- Cause: those models give each unit's resistance as a polynomial in its own voltage, which overflows in a Newton step far from the solution. ngspice rejects the step and converges by gmin stepping, and the table is complete, but the message failed the bench's error search.
- Fix: ``bench/descriptions.py`` takes out only that message from those two devices before the search, and ptat.py and trim.py refuse a sweep that does not reach both -40 and 125 C.

Follower's well on vdd above 10 MHz
-----------------------------------
Once the psrr bench swept to 100 MHz, the least rejection on commit eeb82a8 was 6.5 dB at tt, 5.0 dB at ss_cold and 7.2 dB at ff_hot, each at 100 MHz, and 1.0 dB near 70 MHz at ss, 125 C, 1.62 V with resistors and capacitors high (17.4 dB at 10 MHz there). Rejection at vtap stayed above 23 dB, so the ripple entered in the follower.

- Cause: the input pair's well sat on vdd and coupled ripple into the tail and d2 through the pair's junctions and body effect. Above the follower's loop bandwidth of 2 to 4 MHz nothing corrects d2, and d2 drives the output stage.
- Tries: we fed the well from vdd through an RC filter of about 190 kOhm (res_high_po 0.69/400) and 2 pF (cap_mim_m3_1), and in a scratch copy we tied the body to the tail instead. Each ran the psrr, settle and follower_loop benches at code 16 on eeb82a8's netlists with the one change, schematic with the extracted core, before trim:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Well on vdd: least rejection, settling error, loaded margin
     - RC filter
     - Body on the tail
   * - tt
     - 6.5 dB, 0.011 mV, 70.4 deg
     - 24.8 dB, 0.041 mV, 67.7 deg
     - 22.4 dB, 0.106 mV, 48.5 deg
   * - ss_cold
     - 5.0 dB, 0.002 mV, 76.0 deg
     - 23.2 dB, 0.032 mV, 73.5 deg
     - 21.3 dB, 0.149 mV, 57.2 deg
   * - ff_hot
     - 7.2 dB, 0.017 mV, 63.5 deg
     - 24.6 dB, 0.038 mV, 60.6 deg
     - 22.3 dB, 0.078 mV, 54.0 deg
   * - ss, 125 C, 1.62 V, resistors high
     - 1.0 dB, 0.629 mV, 81.3 deg
     - 26.1 dB, 0.542 mV, 78.3 deg
     - 23.4 dB, 0.464 mV, 58.6 deg

- Fix: the RC filter. It rejects more at every corner, keeps the settling error under 0.05 mV and costs 3 degrees of loaded margin, where the tail tie left 3.5 degrees above the 45 degree row at tt. The tail tie would also hang the well's capacitance to the substrate on the tail, which the kit's models leave out. 1 pF in place of 2 pF left 57.8 degrees at ff_hot. With the ripple filters of the next note the least rejection is 25.7 to 27.0 dB at the three corners, near 180 kHz where vtap's own path sets it (psrr bench on commit ab1caa0).
- The settling error at ss, 125 C, 1.62 V with resistors high is over its 0.3 mV row with the well on vdd as well, so it is not the well's doing (``doc/crossings.rst``).

Supply ripple rectified into an output shift
--------------------------------------------
The ripple bench puts 100 mV peak-to-peak on the supply behind the fixture's 10 Ohm with the ADC's switch closed. On eeb82a8's netlists it moved the sample's mean by up to -1.72 mV at tt, -2.64 mV at ss_cold and -1.24 mV at ff_hot, each at 30 MHz, against the 0.9 mV row (schematic with the extracted core, before trim, code 16).

- Cause: four rectifiers, found from the means of vtap, of the core current (nb - eb against the fixture's reference), of pgate, pcas and pbias against vdd, and of the tree's nodes, in scratch runs at ss_cold and 20 MHz and at ss, 125 C, 1.62 V, resistors high and 30 MHz.

  - The follower, through its well on vdd. vout moved 0.97 mV against vtap at ss_cold and 20 MHz.
  - Q1's emitter. The op-amp pair's gate-drain overlap couples dn, which follows vdd, into na. Q1's emitter-base ripple was 3.8 % of the supply's at 20 MHz against 0.5 % for Q8, and its exponential lowers the mean VEB, so delta-VBE fell 0.19 %.
  - The op-amp's second stage. Above a few megahertz dp carries only 25 % of the supply's ripple, so xm2's VSG carries the rest and its mean current rises. The loop undoes that through an offset at the op-amp's input.
  - The trim tree. The complements put the ripple on the switch gates, and the string's top drives ripple current through the switches, so the tree's mean drop at ss, 125 C and 30 MHz was 1.09 mV. There it pushed vtap up while the core pulled it down.
  - Not the sources' gates. 100 pF from pgate or from pcas to vdd, ideal and in a scratch copy, changed delta-VBE's fall of 0.081 mV at ss_cold and 20 MHz by under 0.004 mV.

- Fix, each step at ss_cold and 20 MHz: the well filter took the shift from -1.68 to -0.66 mV, 2 pF on na and on nb with 2 pF on the string's top to -0.58 mV, and 1 pF from dp to pgate to -0.29 mV. 5 pF on na alone slowed the core's start-up at ss_cold to 30.2 us against the 25 us row, and the same 1 pF from dp to vdd slowed the core's settling after en rises from 16.7 to 22.6 us, so both were placed as they now are.
- The shift is now at most 0.25, 0.30 and 0.24 mV at tt, ss_cold and ff_hot, and 0.11 mV at ss, 125 C, 1.62 V with resistors high (ripple bench on commit ab1caa0).

Settling at the slow, hot, low-supply crossing with high resistors
------------------------------------------------------------------
At ss, 125 C, 1.62 V with resistors and capacitors high (the crossing ss_hot_res_high), the sample was 0.554 mV off 1 us after the discharged 2 pF is connected, against the 0.3 mV of the specification's row, on the schematic blocks with the extracted core at code 16 (commit 3f58f66). vout overshoots by 177 mV about 0.3 us after the switch closes and is still recovering at 1 us. It was 0.629 mV there before the well and ripple filters. The drawn macro misses the row by more, most at code 31. The lock's three corners meet the row with 0.061 to 0.070 mV (``make datasheet-runs`` on commit c729fdf, all six blocks extracted, before trim, ``doc/datasheet.md``).

- Cause: the output stage's 7 uA must recharge the 2 pF from the charge-sharing dip at the highest vout of the range (0.72 V), and at this crossing the reference's current is lowest. The sample at 1 us then sits on the recovery's tail, whose timing moves with Cc and with the output current.
- Tries, each a scratch copy of commit 3f58f66 with the settle bench at the crossing, schematic with the extracted core, before trim:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - At the crossing
     - Cost
   * - output stage xm7 at 32/8 (8 uA) in place of 28/8
     - 0.198 mV
     - about 1.6 uA more at ff_hot, where supply_current_corners has 1.8 uA left
   * - output stage at 40/8 (10 uA)
     - 0.022 mV
     - about 4.7 uA more at ff_hot, over 40 uA
   * - tail at 9/8 and 8.5/8 in place of 10/8
     - 0.715 and 0.803 mV
     - worse
   * - Cc at 1.40, 1.50 and 1.60 pF in place of 1.25 pF
     - 0.462, 0.268 and 0.031 mV
     - ss_cold rises to 0.269 mV at 1.50 pF and 0.491 mV at 1.60 pF

- Not fixed: the one change that holds at every corner and at the crossing is more output current, which the supply current at ff_hot does not allow without a cut elsewhere. The crossing stays in ``signoff/pending`` with its figure.

Planted faults that no bench reached once their blocks were drawn
-----------------------------------------------------------------
Four of the main configuration's planted faults, core_startup_removed, trim_pair_swapped, r1_unit_short and bias_startup_ungated, patched the schematics of tsm_amp, tsm_mirror, tsm_ptat and tsm_bias.

- Cause: once a block has its layout key in ``signoff/sietempmonitor.toml``, every bench simulates its extraction, so a patch to its schematic reaches no bench and the fault can no longer be caught.
- Fix: each fault is now planted in the block's layout script, as a slip of the drawing.

  - core_startup_removed leaves the clamp and the boost out of tsm_amp's NMOS row. core_startup reads 63.0 us at tt against 50 us (startup bench on a scratch copy with the patch, tsm_core, tsm_amp and tsm_mirror extracted, before trim).
  - trim_pair_swapped turns the gate heads of one trim2 switch pair of tsm_mirror the other way. trim_law reads 4.006 steps at tt (codes bench on a scratch copy with the patch, tsm_core and tsm_mirror extracted).
  - bias_startup_ungated writes the start-up's pull-up chain onto vdd in place of pull0 and xms6's drain onto vss in place of kick, in tsm_bias's drawing, so that with en low the chain raises kick and the start-up joins the parked pbias to the parked nbias. off_current reads 54 uA at tt against 1 uA (powerdown bench on a scratch copy with the patch and tsm_bias extracted, tsm_follower from its schematic).
  - r1_unit_short had no one-line counterpart in the drawn serpentine, where moving one joint by a unit removes two units or opens the chain. It is replaced by r1_branch_joint_off, the first bottom joint of R1's seven-unit branch drawn one unit to the right, which leaves unit 7 beside xr1p and units 6 to 1 open, so R1 falls by 1.5 % in place of 4 %. model_slope reads 1.8277 mV/K at tt against at most 1.809 (model bench on a scratch copy with the patch, tsm_core, tsm_ptat, tsm_amp and tsm_mirror extracted, before trim).

Operating-point probes lost on extraction
-----------------------------------------
The opamp_margin row read Vds and Vdsat of tsm_amp's tail, load, second stage and sink, and the codes bench those of the copy's lowest source and its cascode in tsm_ptat, by their instance names. The noise bench checked one poly resistor of each size by name.

- Cause: Magic renumbers the devices of an extracted block, so none of those names exists once the block is drawn.
- Fix: each probed MOSFET has a replica of its schematic size in the bench, driven by ideal copies of its four terminal voltages, and Vdsat is read from the replica. The replicas draw their current from those copies alone. On the schematic blocks, with the extracted core, at tt before trim, the ptat and codes benches gave the same figures with the replicas as with the devices (opamp_margin 154.3 mV, the copy's margin 166.94 mV, supply current 24.944 uA). The noise bench's post-processing now asks that the poly resistors of each of the five blocks that hold them show thermal noise, found by their prefix in the noise summary.

Layout: top-level vss strap on pcas's riser
-------------------------------------------
The first match of the top cell, on a scratch schematic of the four blocks then drawn, found pcas joined to vss.

- Cause: the vss strap that rises in the gap beside tsm_ptat was drawn from tsm_ptat's right edge, where the pcas riser comes out on met3 along the whole edge. The two touched, and touching shapes raise no DRC error.
- Fix: the strap stands 1 um off the edge, and the pcas line meets the riser by a via2 from met2. The match of the whole macro now passes in ``signoff/sietempmonitor_macro.toml``.

Model bench without the kit inverter
------------------------------------
The first CI run with all six blocks extracted gave no value for model_match and model_slope at any corner, and so r1_branch_joint_off, which model_slope catches, could catch nothing.

- Cause: the model bench writes its own decks, which hold the ADC's sampling input with its three kit inverters, and takes its subcircuits from the cells that its entry in the configuration lists. While tsm_bias and tsm_follower were simulated from their schematics, their netlists brought the kit inverter with them. Their extracted netlists are flat, so ngspice met an unknown subcircuit.
- Fix: the bench's entry lists sky130_fd_sc_hd__inv_1 beside the six blocks. At tt the bench gives model_match 0.1006 mV and model_slope 1.8004 mV/K (``signoff sim`` of the model bench, all six blocks extracted, before trim).

Descriptions bench with the drawn tsm_bias
------------------------------------------
``make descriptions`` refused every run under the classic scalable and fixed-width models once tsm_bias was simulated from its extraction.

- Cause: Magic names the drawn 0.69 um units of tsm_bias's degeneration and of the follower's resistors sky130_fd_pr__res_high_po_0p69, and the bench renamed only the 1.41 um units in that form. It stops on any resistor left to the combined models, so no run gave a figure.
- Fix: the bench renames the 0.69 um units as well. ptat at tt under the scalable and fixed-width models then gives 1.8011 and 1.8005 mV/K (``signoff sim bench/descriptions.toml ptat_scalable ptat_fixed --corner tt``, all six blocks extracted, before trim).

CI over its 30 minutes
----------------------
CI on a clean clone of commit 9096731 took 33 min, against 27 min for the same circuit on 558a98a.

- Cause: the ripple bench swept its five frequencies in one run a corner, and signoff started those three runs after the trim samples, from the order of the rows. For its last 6 minutes only the three ripple runs were left, each spending about half its time at 30 MHz, so five of the eight cores stood idle.
- Fix: the deck takes one frequency from the parameter megahertz, the row ripple_shift runs it at 1, 3, 10, 20 and 30 MHz, and the row comes first among the project rows. The figures are the same at every frequency and corner, and CI on commit 40c6707 took 20 min.

Wake-up wait set from the lock's corners alone
----------------------------------------------
The datasheet asked for no reading within 45 us after en rises, with no condition. At the lock's corners the longest wake-up is 43.0 us, at ss_cold after a 1 us en low pulse (``make enable-pulse`` on commit 558a98a, all six blocks extracted). After a short en low pulse (200 ns to 1 us) at 1.62 V with slow devices and high resistors, at 27 C and at 125 C, and on skewed dies there, a reading at 45 us falls outside the 0.5 C band.

- Cause: after a short pulse the core loop's nodes have not discharged, and the loop overshoots before it settles. With slow devices, 1.62 V and high resistors the reference's current is lowest, so that recovery is slowest. ``make enable-pulse`` runs ss_cold and ff_hot only, and at the crossings only the steady wake-up had been run, so the wait was set from cases that leave out the slow one.
- Not fixed: the README and the datasheet keep the 45 us and say where it holds.

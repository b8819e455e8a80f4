Design failures
===============

Each note is a failure met while the first whole circuit was brought up at tt and checked at ss_cold and ff_hot, with its cause and the fix that is now in the netlists. Every figure here comes from the schematic, either from ``signoff sim`` on one bench at one corner or from a scratch ngspice deck of one block. Figures are before trim, except the trim error, which is after the one-point trim over 30 mismatch samples.

Slope at code 16 on the edge of its row
---------------------------------------
With R1 of 25 units and tap k at 235 + k units, the slope at code 16 was 1.833 mV/K in a scratch sweep at tt, against 1.764 to 1.836.

- Cause: delta-VBE of the kit's pnp pair rises 1.9 % faster than ln 8 times kT/q, because the sources force emitter currents and beta differs between the centre unit at 2 uA and the outer units at 0.25 uA.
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

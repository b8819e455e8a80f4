# Layout

tsm_core is the only block drawn so far. The last section gives the budgets of the straps between blocks, which the drawing of tsm_ptat, tsm_mirror and the top cell follows.

## tsm_core

`tsm_core.py` draws tsm_core with klayout.db and writes `build/gds/tsm_core.gds`, which is not committed. The kit's KLayout PCells do not load on this machine, so the script draws the MOSFETs from shapes and places the kit's fixed cell `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` for every pnp unit. It needs a Python with the klayout module (`$PYTHON_EXE layout/tsm_core.py`). `signoff/tsm_core.toml` checks the drawing, and `make plots` draws `doc/tsm_core_layout.png` from it.

The cell is 196.9 x 57.5 um (11,314 um²), with the pnp field on the left and the op-amp's input pair on the right.

### Drawing

- The pnp field is 5 x 5 kit units at a 6.7 um pitch. Q1 is the centre unit and Q8 the eight around it, so both share one centroid. The 16 outer units are dummies, with emitter, base and collector shorted on li1.
- Neighbouring units' collector rings are joined by tap and li1 into one grid, and a substrate-tap ring surrounds the field.
- The input pair is a cross-coupled quad in two rows, 3 um from the substrate ring. Row A holds M1a then M2a and row B holds M2b then M1b. Each half is twenty fingers of 20/3, so that every point of the rows lies within 15 um of a p-tap, and each row ends in a dummy gate at both ends.
- The pair has a guard ring of its own, with a tap strip between the two rows.
- Nine base rings meet on one met1 plate over the inner 3 x 3 units, with a hole round each of the nine emitters whether the unit is wired or not. The plate meets anything else only at the star, an array of 51 vias at its lower edge, from which a met2 neck runs down to the base pad.
- Q8's eight emitters meet on a met2 ring through the unit centres. ea and eb leave side by side on met3 of 1.2 um.

The pair's W, L and finger count are the constants at the top of the script. An assertion there stops a finger too wide for the taps.

| Port | Metal | Place |
|---|---|---|
| ea, eb | met3 | top edge, above the pnp field |
| inp, dp, tail, dn, inn | met3 | top edge, above the pair |
| base | met2 | pad below the pnp field, at the foot of the star's neck |
| vss | met2 | pad below the pnp field, left of the base pad |

### Returns to vss

Two returns meet on a met1 bar below the pnp field, and the vss pad lands on it.

- The pnp field's substrate ring, by a met1 strap, carrying the collector current of 4 to 6 uA.
- The pair's guard ring, with the tap strip between its rows, by a met1 strap along the bottom edge.

The base plate is no return. Its neck crosses the bar on met2 with no via and ends on the base pad, where the lift outside the cell takes the base currents and one pbias unit's current to vss.

### Base drop

A difference between Q1's base and Q8's bases adds straight to delta-VBE. At the output 100 uV is worth 0.54 K, so we hold it under 10 uV.

The star point carries only the nine base currents. It carries none of the collector current, which leaves by the substrate ring, nor anything of the pair, nor the lift's pbias current, which joins at the base pad below the neck, nor the macro's return current, which never reaches the base pad. Whatever the neck and the pad carry (0.31 ohm of neck, and 0.09 ohm of star vias) therefore lifts all nine bases together and leaves their difference alone.

We therefore bound the current in the plate, not the macro's. A base current cannot exceed its emitter current, and the core current is 2.89 uA a branch at its largest, at the 125 C end of the ptat bench at ff_hot. So we take 2.9 uA out of Q1's base, 2.9 uA out of the eight Q8 bases together, and 5.8 uA through every piece of plate on the way to the star.

The sheet and contact resistances below are the kit's, from Magic's sky130A tech file.

| Piece | Drawn | Resistance |
|---|---|---|
| met1 | | 0.125 ohm/sq |
| one unit's base contacts | 48 mcon of 9.3 ohm | 0.19 ohm |
| bars between emitter holes | 3.05 um wide | |
| edge strip of the plate | 1.525 um wide | |
| Q1 to the star | 5.75 um of bar below Q1, 3.65 um of bar beside the unit below, 0.6 um of edge strip, 3.5 sq in all | 0.44 ohm |
| a top corner Q8 unit to the star | 17.6 um of bar and 0.6 um of edge strip, 6.2 sq in all | 0.78 ohm |

Each path starts at the far end of the unit's base ring and runs on one side of the holes only, although the plate offers two or more, so the figures are high.

- Q1's base above the star: 2.9 uA x 0.19 ohm + 5.8 uA x 0.44 ohm = 3.1 uV.
- The farthest Q8 unit's base above the star: 0.36 uA x 0.19 ohm + 5.8 uA x 0.78 ohm = 4.6 uV.

Both bases sit above the star, since a pnp's base current flows out toward vss, so they differ by at most 4.6 uV. The bound grows in proportion to the currents, which could double before it reached 10 uV. The kit's pnp model has a forward beta of about 19, so the real base currents, and the drop, are a small part of this. Capacitance-only extraction cannot show any of it, which is why the figure rests on this calculation.

The emitter exits differ by 6.9 um of met3, about 0.27 ohm. At 2 uA that is 0.5 uV, 1e-5 of delta-VBE, a gain error that the trim removes.

### Results

From `signoff run signoff/tsm_core.toml` on the drawn core, before trim:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 33 devices and 8 ports match |
| wiring capacitance, C only | 641 fF |
| core_dvbe_slope, 175 to 187 uV/K | 182.43 uV/K at ss_cold, 182.44 at tt, 182.46 at ff_hot |
| planted fault `q8_unit_dropped` | caught by LVS (8 Q8 units in the schematic, 7 drawn) and by core_dvbe_slope (170.75 uV/K) |

The schematic gives the same core_dvbe_slope at each corner (`signoff sim signoff/tsm_core.toml core_dvbe --schematic`), as it should with capacitance-only extraction.

With the extracted core in every bench of `signoff/sietempmonitor.toml`, the ptat bench at tt gives 1.7876 mV/K and 0.1474 C of nonlinearity before trim, against 1.7875 mV/K and 0.1430 C with the schematic core (`signoff sim signoff/sietempmonitor.toml ptat --corner tt`, with and without `--schematic`). Most of the difference comes from the junction areas and perimeters that Magic gives the pair's shared diffusions.

## tsm_ptat

`tsm_ptat.py` draws tsm_ptat with klayout.db and writes `build/gds/tsm_ptat.gds`, which is not committed. It draws every device from shapes, the poly resistors and the n+ segment as Magic's PCells draw them. `signoff/tsm_ptat.toml` checks the drawing.

The cell is 306.3 x 130.2 um (39,875 um²). The source array fills the top in one n-well, and R1, the lift and the two MIMs lie along the bottom edge, which faces tsm_core.

### Drawing

- The three source stacks (a into Q1, b into R1, and the copy c) and their cascodes form one array of four rows, one for each series level and one for the cascodes. Each 80/20 source is four 20/20 fingers in two units of two that share their drain, and each 20/2 cascode is four 5/2 fingers the same way.
- Every row holds its units in the order a b c c b a, so a, b and the copy share one centroid at every level. Each unit is an island of its own, since from the second level on no two stacks share a source net, and each row ends in a dummy gate at both ends with every terminal on vdd.
- The array sits in one n-well with an n-tap ring, and n-tap strips between the rows keep every point of the 20 um fingers within 11 um of a tap. The first level's sources end on the ring's top side, under the vdd strap that all three stacks share.
- Each net between two levels has one met2 track, which the met1 columns of both rows cross, and each row's gates have one more. The cascode row sits at the array's centre with its gate heads facing down, so that only its sources run up, between the third level's drain columns.
- The lift source xlift sits at the cascode row's left end, in the same well.
- R1 is one row of 34 units of the string's 1.41/3.5 unit, joined by met1 at alternate ends, with a dummy on vss at each end. xr1s01 to xr1s24 run from R1's top at the row's right end, and the parallel part (xr1p beside xr1q1 to xr1q7) ends at the left end, beside the n+ segment.
- The n+ segment stands at the left end with its eb contacts towards the bottom edge, 2.2 um right of na, as tsm_core's eb is 2.2 um right of its ea.
- The lift's eight 71 um units lie above R1, joined by met1 at alternate ends, inside the same substrate ring. xrl1 takes base from the lift source above, and xrl8 returns to the ring.
- The two MIMs are alike. They stand side by side, each top plate reached by a met4 tab from its own track above, and both bottom plates sit on one met3 vss bar along the bottom edge.

The order of each row is a string at the top of the script, and an assertion there stops a finger too wide for the tap strips.

| Port | Metal | Place |
|---|---|---|
| base | met3 | bottom edge, x = 11.97 um |
| na, eb | met3 | bottom edge, x = 17.08 and 19.28 um, as tsm_core's ea and eb from its left edge |
| nb | met3 | bottom edge, x = 82.68 um, the end of the sense wire from R1's top |
| vss | met3 | bottom edge, x = 88.2 to 90.4 um, the substrate ring's corner and the MIMs' bar |
| copy | met3 | bottom edge, x = 161.0 um |
| pbias | met3 | top edge, x = 0.4 um, left of the n-well |
| vdd | met3 | top edge, the 3 um strap from x = 1.2 to 303.4 um, labelled at its centre |
| pgate, pcas | met3 | top edge, x = 304.5 and 305.9 um, right of the n-well |

### nb

The feed from xcb's drains ends on R1's top head, and the nb port leaves the same head by a sense wire of its own, straight down to the bottom edge. LVS sees both as net nb, so the separation is in the drawing only. The feed is about 17 ohm (on average 69 um of 0.6 um met2 from xcb's two drain columns, 27 um of met3 and the via stacks) and carries source b's current, so its 35 uV and its metal coefficient stay out of delta-VBE. The sense wire carries only the op-amp's gate current. The nb MIM hangs on the feed's track, as the na MIM hangs on na's.

### eb strap

The strap runs from the n+ segment's eb contacts straight down to the bottom edge and carries R1's current, 1.4 to 2.9 uA over the corners and temperatures of the ptat bench (schematic). The sheet and contact resistances here are those of the table in "Straps between the blocks".

| Piece | Drawn | Resistance |
|---|---|---|
| mcon stacked on the segment's five licons | 5 in parallel | 1.86 ohm |
| met1 plate from the contacts to the via arrays | 2.6 um wide, at most 1.6 um long | 0.08 ohm |
| via | 56 in parallel | 0.08 ohm |
| via2 | 36 in parallel | 0.09 ohm |
| met3 to the edge | 2.4 um wide, at most 5.1 um long | 0.10 ohm |
| total | | 2.2 ohm |

That leaves 2.8 ohm of the 5 ohm budget for the top cell's strap to tsm_core's eb pin, about 60 squares of met3. The pieces' coefficients add 3.0e-3 ohm/K, 0.8 % of R1's correction of 0.36 ohm/K. By the scratch run in the eb note below, where 5 ohm of met1 (0.016 ohm/K) moved the error at 125 C by -0.019 K, this strap moves it by about -0.004 K.

### The n+ segment's contacts

The segment's model, rsh l / w, leaves out its contacts. Magic's tech file gives 185 ohm for each n+ licon and the kit's combined models 182 ohm with tc1 = 2.25e-4, so the five at each end add about 73 ohm, 0.27 % of R1, that neither the schematic nor the extraction holds. The untrimmed slope is that much lower than the benches show, which the trim takes back. Their coefficient lies below R1's own 0.41e-3, so they take about 0.014 ohm/K off the correction, a move of about +0.016 K at 125 C. Magic's PCell has six licons at each end (61 ohm in all). We keep five so that an mcon stacks on each.

### Returns to vss

- R1 has no return in this block. Its current leaves by eb into the Q8 emitters and comes back through the pnp collectors in tsm_core, and its dummies and the resistors' substrate terminal carry no current.
- xrl8 returns on met1 to the substrate ring and along the ring's left and bottom sides to the vss corner. 8 squares of head extension, 13 of the left side, 72 of the bottom side and the corner's 36 vias and 25 via2 make 11.8 ohm. The lift carries one pbias unit and the pnp base currents, under 2 uA (1.58 uA in xlift at ff_hot and 125 C, in an operating point of the ptat bench's circuit, schematic), so the drop is under 24 uV. It lifts all nine pnp bases together and leaves delta-VBE alone.
- The MIMs' bottom plates reach the same corner by the met3 bar and carry only their charging current.

### The stacks' vdd

The strap is the n-tap ring's top side, with met2 and 3 um of met3 over it, joined by 2832 vias and 2265 via2, about 0.012 ohm per um along the row. Each first-level source column takes 0.5 uA, and xlift's 1 uA leaves at the strap's left end. Fed at its centre label, the strap holds the first-level sources of a 2.0 uV and those of b 1.3 uV below those of the copy, since the order puts a at the ends, and a and b differ by 0.8 uV. Fed at either end instead, no two stacks differ by more than 1.6 uV. 2 uV on the copy's sources acts as 2 uV of threshold, about 0.0014 K at 125 C after trim at 0.7 K/mV, and 0.8 uV between a and b is a current error of 6e-6 at the stacks' gm/I of 6 to 9 /V.

Of these drops, the one that moves a figure most is the 0.15 mV on the n+ segment's contacts at 2 uA, which nothing simulated holds. Every drawn strap moves the error at 125 C by less than 0.005 K.

### Results

From `signoff run signoff/tsm_ptat.toml` on the drawn block:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 56 devices and 10 ports match |
| wiring capacitance, C only | 4484 fF, of which 3364 fF lies between vdd and vss, mostly the n-well on the substrate, and 95 fF on na and 96 fF on nb |
| ptat_source_match, at most 0.01 % | 5.7e-7 % at tt, 4.9e-7 % at ss_cold, 1.2e-4 % at ff_hot |
| planted fault `copy_unit_on_b` | caught by LVS (xsb1 drawn 120/20 and xsc1 40/20) and by ptat_source_match (33.2 to 33.5 %) |

The schematic gives the same ptat_source_match at each corner (`signoff sim signoff/tsm_ptat.toml ptat_sources --schematic`), as it should with capacitance-only extraction. The bench sets pgate so that source b carries 2 uA, at a source-gate voltage of 0.734 V at tt, 0.895 V at ss_cold and 0.534 V at ff_hot.

With the extracted block and the extracted core in a scratch copy of `signoff/sietempmonitor.toml`, the ptat bench gives 1.8010 / 1.8011 / 1.7995 mV/K and 0.105 / 0.107 / 0.088 C of nonlinearity at tt / ss_cold / ff_hot, against 1.8009 / 1.8010 / 1.7995 mV/K and 0.107 / 0.109 / 0.089 C with the block's schematic (`signoff sim` of ptat at each corner, with and without the block's layout key). core_loop at tt gives 70.1 degrees of phase margin against 70.4.

## Straps between the blocks

Extraction is capacitance only, so no bench sees a strap's resistance. The straps that carry the core's signal current are therefore budgeted here by hand, from the sheet and contact resistances of Magic's sky130A tech file and the temperature coefficients of the kit's combined models.

| Layer or cut | Resistance | tc1 |
|---|---|---|
| met1, met2 | 0.125 ohm/sq | 3.2e-3 /K |
| met3 | 0.047 ohm/sq | 3.4e-3 /K |
| li1 | 12.8 ohm/sq | |
| mcon | 9.3 ohm each | 1.1e-3 /K |
| via | 4.5 ohm each | 1.1e-3 /K |
| via2 | 3.41 ohm each | 2.4e-3 /K |

### eb

eb runs from the n+ end of R1 in tsm_ptat to tsm_core's eb pin and on to the Q8 emitters, so it sits in series with R1 inside the loop. R1's whole correction against delta-VBE's growth is (1.42e-3 - 0.41e-3) x 357 ohm = 0.36 ohm/K, and a metal strap of R adds about 3.2e-3 R ohm/K against it. 100 ohm of met1 would move the error at 125 C after an ideal trim by -0.33 to -0.43 K.

The strap from R1's last n+ contact to tsm_core's eb pin is held at 5 ohm or less, vias counted. tsm_core's own ea and eb risers are equal in width and alike in length, and each carries the core current, so their drops cancel and are not part of the budget. A drawing within the budget looks like this:

| Piece | Drawn | Resistance |
|---|---|---|
| mcon stacked on the segment's licons, so that no current runs along li1 | 8 in parallel | 1.16 ohm |
| met1 from the segment to the via stack | 4 sq | 0.50 ohm |
| via and via2 | 6 of each in parallel | 1.32 ohm |
| met3 to tsm_core's eb pin | 40 sq, for example 120 um at 3 um | 1.88 ohm |
| total | | 4.9 ohm |

A scratch copy of the main configuration with 5 ohm of the kit's res_generic_m1 (w=1, l=40.3) between R1's n+ segment and eb ran ptat and the nominal trim (`--samples 0`) at the three corners, with the extracted core and the other blocks from their schematics, on commit eeb82a8:

| Corner | Slope, without / with | Nonlinearity, without / with | Ideal error at 125 C after trim, without / with | Move |
|---|---|---|---|---|
| tt | 1.8009 / 1.8002 mV/K | 0.107 / 0.105 C | +0.104 / +0.085 C | -0.019 K |
| ss_cold | 1.8010 / 1.8003 mV/K | 0.109 / 0.107 C | -0.038 / -0.058 C | -0.020 K |
| ff_hot | 1.7995 / 1.7989 mV/K | 0.089 / 0.087 C | +0.136 / +0.118 C | -0.018 K |

The error at -40 C moves by +0.008 to +0.009 K. At 5 ohm the strap costs about a twentieth of the 100 ohm case, as the linear estimate predicts, and no row moves by a visible amount. The budget is met by drawing, not by a bench, so the drawn strap's figure goes into this note when tsm_ptat and the top cell are drawn.

### nb and ea

The op-amp's inputs carry no current, so each is taken by its own sense wire: nb from the top of R1, apart from the copy's and source b's feed, and the pair's inp from tsm_core's ea pin, where Q1's current arrives. A shared wire would add its drop, and its metal coefficient, to delta-VBE.

### The string's bottom and the vtap capacitor

vout is single-ended on vss, so any resistance that the string's bottom shares with other return current adds I R to vout. The macro's 20 to 38 uA changes with temperature and corner. The string's bottom and the vtap capacitor's bottom plate (met3) therefore return to the vss pin by a strap of their own, apart from the follower's output stage and the bias return. 1 ohm shared with 30 uA would be 30 uV, about 0.02 C.

### The source stacks' vdd

The three source stacks share one vdd strap, so its drop is common to all three and moves no ratio.

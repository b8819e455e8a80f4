# Layout

All six blocks and the top cell are drawn. Each block is one klayout.db script here, which writes `build/gds/CELL.gds` (`make gds`), and each has its own configuration, `signoff/CELL.toml`, with DRC, LVS, extraction, one row on the block alone and a planted layout fault. `drawing.py` holds what the scripts share: the layer numbers, the cut arrays, taps and guard rings, and the placing of the kit's fixed cells. `sietempmonitor.py` places the six blocks and joins them in the top cell, and `make lef` writes its LEF abstract (section "The top cell").

The kit's KLayout PCells do not load on this machine, so the scripts draw MOSFETs, resistors and MIM capacitors from shapes, on the dimensions of Magic's own sky130A PCells. Magic names a drawn 1.41 um res_high_po unit `sky130_fd_pr__res_high_po_1p41` and a 0.69 um unit `sky130_fd_pr__res_high_po_0p69`, which the kit's combined models define as the generic model at those widths, so each simulates the same as the schematic's unit.

The last section gives the budgets of the straps between blocks, which the drawing of the blocks and the top cell follows.

## tsm_core

`tsm_core.py` draws tsm_core with klayout.db and writes `build/gds/tsm_core.gds`, which is not committed. The kit's KLayout PCells do not load on this machine, so the script draws the MOSFETs from shapes and places the kit's fixed cell `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` for every pnp unit. It needs a Python with the klayout module (`$PYTHON_EXE layout/tsm_core.py`). `signoff/tsm_core.toml` checks the drawing.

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

From `signoff run signoff/tsm_core.toml` on the drawn core, before trim, in CI on commit b6befde:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 33 devices and 9 ports match |
| wiring capacitance, C only | 687 fF |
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

## tsm_amp

`tsm_amp.py` draws tsm_amp with klayout.db and writes `build/gds/tsm_amp.gds`, which is not committed. It draws the MOSFETs, both MIMs and rz from shapes, and places the kit's `sky130_fd_sc_hd__inv_1` for the local en_b. `signoff/tsm_amp.toml` checks the drawing.

The cell is 220.2 x 93.2 um (20,527 um²). The Miller MIM, with rz under it, fills the left 90 um. On the right, from the bottom edge up, lie the load quad, a row of PMOS, a channel of met2 tracks and the NMOS row with the start-up.

### Drawing

- The lvt load is a cross-coupled quad in two rows, as tsm_core's pair is. Each side of 75/20 is four fingers of 18.75/20, two in each row, drawn A A B B in the top row and B B A A in the bottom one, so that both sides share the quad's centroid. A finger pair shares its drain, and each row ends in a dummy gate at both ends with every terminal on vdd.
- The quad has its own n-well, an n-tap ring and a tap strip between the rows, all on vdd. The gates face the strip and meet on a dn track beside it.
- The PMOS row above the quad holds xm2 as six fingers of 10/2, the pgate park, the tail park and the two parks on dp and dn. Those two are the same 4/0.5 device side by side with equal drains, so that their leakage at 125 C cancels through the mirror. Every source in the row lands on the quad ring's top side.
- The NMOS row lies beyond the channel, about 30 um from the quad, with the tail, the second stage's sink, the boost and the start-up. The start-up's inverter PMOS and the copy share a small n-well at the row's right end, so that the start-up's leakage and heat stay off the load.
- The kit inverter is placed upside down from the kit's GDS, so that VGND meets the row's p-tap rail. A and Y cross its VPWR rail on met2, and an n-tap under VPWR's extension ties its n-well, which it shares with the start-up's.
- The Miller MIM is one plate of 88 x 88, dp on the top plate (met4) and cz on the bottom plate (met3), as the netlist has it. The bottom plate's parasitic reaches what lies below, which is only rz and the substrate, and cz is the low-impedance side.
- rz is eight straight units of 1.41 x 75 um in one RPM at a 1.89 um pitch, joined by met1 at alternate ends, each drawn as the kit's PCell draws a unit. Unit 1 comes up to a met3 strip of the plate beyond the capacitor's edge, and unit 8 goes down to the pgate track. The schematic has the same eight units in series.
- The ripple filter's MIM (22.4 x 22.4) sits over the channel's left end, dp on met4 and pgate on met3. dp comes up from its track through a met3 pad to met4, which runs on to the Miller MIM's top plate.
- Each row's gate heads face the channel and reach only the tracks on their own side of it. A net that both rows use has a track on each side, joined by a met3 riser (dn, tail, pgate, en). The NMOS row's vdd track comes down from the quad ring on a met1 jumper.

The quad's rows are the strings `DAABBD` and `DBBAAD` at the top of the load's section of the script, and the end columns and shared drains follow from them.

| Port | Metal | Place |
|---|---|---|
| dp, tail, dn | met3 | bottom edge, below the quad's centre, 3 um apart |
| vdd | met1 | bottom edge, the quad ring's bottom side, labelled at its left corner |
| vss | met1 | top edge, the NMOS row's p-tap rail, labelled above the tail and the second stage's sink |
| en, pgate, nbias | met2 | right edge, on their channel tracks |

### Straps

Extraction is capacitance only, so the straps below are calculated from the drawn widths with the sheet and via resistances of the last section's table. met4 (0.047 ohm/sq) and via3 (3.41 ohm each) come from the same tech file.

The load's two sides share one vdd strap, the n-tap ring. Each row's sources land on the ring side beyond it, A at the first and third vdd columns of the top row and B at the third and fifth, mirrored in the bottom row. The ring's met1 is 0.8 um wide, 0.156 ohm per um. The only sizeable current on it is xm2's 4 uA, which leaves the top side between 119.5 and 135.6 um. From the vdd pin at the bottom left corner about 3 uA of it climbs the left side and 1 uA goes round by the right. Solving the ring as a loop of resistors with that current and the load's own 1 uA puts the mean source of A 4.8 uV below that of B. With the load's gm/I of 12.6 to 18.6 /V and the pair's of 21 to 35 /V (amp_offset's operating point on the schematic at the three corners), that is 2.6 to 2.9 uV at the op-amp's input.

dp and pgate reach the MIMs on met2 tracks.

| Piece | Drawn | Resistance |
|---|---|---|
| dp track from its riser to the pad | met2, 33.7 um at 0.6 um | 7.0 ohm |
| via2 at the riser, and at the pad | 3, and 2 | 1.1 and 1.7 ohm |
| via3 at the pad | 6 | 0.57 ohm |
| met4 to the filter's top plate, then on to the Miller's | 4.3 um at 1.2 um, then about 1.2 squares | 0.22 ohm |
| dp, riser to the Miller MIM | | 10.7 ohm |
| pgate track from xm2's nearest drain to rz's unit 8 | met2, 45.5 um at 0.6 um | 9.5 ohm |
| up to unit 8's head | met2, 18.6 um at 1.31 um | 1.8 ohm |
| via1 and mcon on the head | 24 of each | 0.58 ohm |
| pgate, xm2 to rz | | 11.8 ohm |
| pgate, xm2 to the filter's bottom plate | 6.5 um of the same track and 3 via2 | 2.5 ohm |
| cz, unit 1's head to the Miller's bottom plate | 24 mcon, 24 via1, 15 via2 | 0.8 ohm |

dp's 10.7 ohm in series with 15.5 pF puts a zero near 1 GHz, and pgate's 11.8 ohm adds 0.01 % to rz's 140 kOhm. rz's seven met1 joints each pass through two heads' mcon arrays and about one square of met1, some 0.9 ohm a joint.

The largest drop in the block is the 48 uV that xm2's 4 uA leaves along the ring between the vdd pin and xm2's sources. The offset row sees it only through dp's level, which follows xm2's source and so moves xml2's drain. Through the load's output conductance that is less than 0.3 uV at the input. The largest drop that a figure sees directly is the 4.8 uV between the load's two sides, 2.9 uV at most at the input, about 1 % of amp_systematic_offset's window. The tail and the second stage's sink return to the vss pin within 10 um of rail, with under 3 uV.

### Results

From `signoff run signoff/tsm_amp.toml` on the drawn block:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 32 devices and 8 ports match |
| wiring capacitance, C only | 2189 fF |
| amp_systematic_offset, -250 to +250 uV | -58.1 uV at ss_cold, -6.7 at tt, +112.4 at ff_hot |
| planted fault `load_dummy_on_dp` | caught by LVS (xml2 W=93.75 in the layout, 75 in the schematic) and by amp_systematic_offset (-6.5 to -10.7 mV) |

The bench `bench/amp_offset.sp` holds tsm_core's schematic pair on the extracted block, with nbias from one bias unit into a diode of 2/8. The inputs sit at 0.9 V and a level shift in the feedback holds pgate 0.9 V below vdd, so that the copy source runs and the start-up stays released at every corner. The schematic gives -52.1 uV at ss_cold, -3.6 at tt and +113.4 at ff_hot (`signoff sim signoff/tsm_amp.toml amp_offset --schematic`).

Of the wiring capacitance, 660 fF lies between dp and cz. It is Magic's met4-to-met3 overlap over the Miller plate (84 aF/um² on 7,744 um²), which the capacitor's top plate shields in the part, so the extracted Miller capacitance reads 4 % high.

rz in eight units raises the core loop's phase margin at tt from 70.39 to 70.66 degrees, and dropping the `cw_*` loads takes it to 70.69 (`signoff sim signoff/sietempmonitor.toml core_loop --corner tt`, schematic of tsm_amp, extracted tsm_core). With the extracted tsm_amp in a scratch copy of that configuration it reads 72.08 degrees at 54.4 kHz, against 55.99 kHz on the schematic.

## tsm_mirror

`tsm_mirror.py` draws tsm_mirror with klayout.db and writes `build/gds/tsm_mirror.gds`. It draws the string's units and the switches from shapes and places the kit's `sky130_fd_sc_hd__inv_1` for each complement. `signoff/tsm_mirror.toml` checks the drawing.

The cell is 107.45 x 75.0 um (8,059 um²), with the string across the top, the switch tree below its right half and the inverters at the bottom left. The bottom plate of the two MIMs covers all of it.

### Drawing

- The string is five rows of 53 units of res_high_po 1.41/3.5 at a 1.9 um pitch, with rows 9 um apart. Every unit is drawn alike, with the POLYRES marker over the 3.5 um body only.
- Neighbouring units are joined head to head by met1 jumpers, at the top and the bottom in turn, and short met1 links join the rows at alternate ends. The string therefore reads in order from unit 1 at the top left, left to right in the top row, right to left in the next, and ends with unit 265 at the bottom right.
- Each row has a dummy unit at both ends. Its two heads are shorted by met1 and joined to the row's end node, which is vss for the first dummy of the top row and tap31 for the last of the bottom row, so LVS drops it as a shorted device.
- Taps 0 to 31 are the nodes after units 234 to 265, the last 32 jumpers of the bottom row. Each comes down on met2, in order on the 1.9 um pitch, to the tree just below.
- The tree is five rows of switch pairs (16, 8, 4, 2 and 1 pairs), trim0's under the taps and trim4's at the bottom. A pair shares its drain, with the trimN_b gate on the left. Each row has its trimN_b line above and its trimN line below on met1, and the tree nodes run down on met2 to a jog above the next row's sources. A p-tap strip runs under each row.
- The five kit inverters stand in one row, trim0's on the left, with an n-tap and a p-tap of their own at the row's end. Each input runs down to its port and up to its bit's trimN line, and each output up to the trimN_b line.
- Both MIMs sit on one met3 bottom plate at vss, which covers the string and the tree and shields them from the top plates, so the string's wiring stays on li1, met1 and met2. The 10 pF vtap MIM (70.6 x 70.6) covers the left two thirds of the cell, and the 2 pF tap31 MIM (31.6 x 31.6) the bottom right. via2 may not stand under a MIM, so each top plate leaves on met4 to a met3 island below the bottom plate.

| Port | Metal | Place |
|---|---|---|
| trim0 to trim4 | met2 | bottom edge, x = 4.1 to 9.6 um, in order from the left |
| vdd | met2 | bottom edge, x = 11.2 um |
| vtap | met2 | bottom edge, x = 74.8 um, below the last switch pair |
| tap31 | met2 | bottom edge at the right corner, x = 107.2 um |
| vss | met2 | pad at the top left corner |

### Returns to vss

Three returns meet only at the vss pad.

- The string's bottom. Unit 1's free head and the dummy beside it go straight up to the pad on a met1 strap 3.21 um wide, which carries the string's current and nothing else.
- The bottom plate of both MIMs, by via2 from a tab at its top left corner, beyond the MIM's edge.
- The switches' p-tap strips and the inverters' ground, by a met2 strap up the left edge.

### Straps

The string carries 2 to 2.9 uA. Sheet and contact resistances are those of the table under "Straps between the blocks", with via3 (3.41 ohm) and met4 (0.047 ohm/sq) from the same tech file. The unit's own head contacts are left out, since every unit has the same.

| Strap | Drawn | Resistance |
|---|---|---|
| string's return, met1 | 3.21 um wide, 4.95 um from unit 1's head to the vias, 1.5 sq | 0.19 ohm |
| string's return, vias onto the pad | 24 via in parallel | 0.19 ohm |
| string's return, total | | 0.38 ohm |
| vtap MIM's return, met3 plate | spreading from the plate's far corner, about 100 um away, to the 3.3 um tab | about 0.1 ohm |
| vtap MIM's return, vias onto the pad | 12 via2 in parallel | 0.28 ohm |
| vtap MIM's return, total | | 0.4 ohm |
| tap31 feed, from the port to unit 265's jumper | met2 0.6 um wide and 28.3 um long, 6 via, 1.1 sq of met1 | 6.8 ohm |

- The string's return is the largest drop that a figure sees. At 2.9 uA it lifts the string by 1.1 uV, under 2e-6 of vtap, under 0.0005 of a trim step and 0.0006 K at the output. It is proportional to the string's current, like vtap, so the trim takes it out with the gain.
- The vtap MIM's return carries only the capacitor's current. With 10 pF its 0.4 ohm puts a zero near 40 GHz, far above the 1 MHz of the ripple rows, and at DC it carries nothing.
- The tap31 feed is in series with the copy source, so its 20 uV at 2.9 uA costs the source headroom and moves no figure. The tree's tap 31 is taken from the jumper itself, not from the feed.
- The taps and the tree carry only the switches' junction leakage and the follower's gate current.

### Results

From `signoff run signoff/tsm_mirror.toml` on the drawn block. The mirror_law bench drives 2 uA into tap31, sets the trim pins from the code and reads vtap at each of the 32 codes.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 339 devices and 9 ports match, the ten dummies dropped |
| wiring capacitance, C only | 1,192 fF |
| mirror_law, at most 0.25 steps | 0.00021 steps at ss_cold, 0.00022 at tt, 0.0030 at ff_hot |
| planted fault `tap7_one_unit_low` | caught by LVS (31 merged string resistors and 74 nets drawn, 32 and 75 in the schematic) and by mirror_law (1.0002 to 1.0014 steps) |

The schematic gives the same figure at tt and ss_cold, and 0.0041 steps at ff_hot (`signoff sim signoff/tsm_mirror.toml mirror_law --schematic`). What is left at ff_hot comes from the switches' junctions at 125 C, and the drawing's shared drains give them less area than the schematic's.

Of the wiring capacitance, 418 fF lies between vtap and vss and 95 fF between tap31 and vss. Magic counts the overlap of each top plate's met4 on the met3 bottom plate, 84 aF/um², on top of the MIM itself, although the MIM's own top plate lies between them. The extracted filters are therefore about 4 % and 5 % larger than drawn.

With the extracted tsm_mirror in a scratch copy of `signoff/sietempmonitor.toml`, and the other blocks but tsm_core from their schematics, the codes bench at tt gives 0.0094 steps and 0.540329 V at code 16 with either view of tsm_mirror. The startup bench at ss_cold on the 1 us ramp gives an error of 0.0448 C against 0.0345 C with the schematic mirror, within the row's 0.5 C.

## tsm_bias

`tsm_bias.py` draws tsm_bias with klayout.db and writes `build/gds/tsm_bias.gds`, which is not committed. It draws the MOSFETs and the degeneration resistor from shapes, the resistor's 0.69 um units as Magic's PCell draws them, and places the kit's `sky130_fd_sc_hd__inv_1` for en_b. `signoff/tsm_bias.toml` checks the drawing.

The cell is 147.6 x 42.5 um (6,267 um²). From the bottom edge up lie the degeneration resistor, the NMOS row on its p-tap rail, a channel of met2 tracks and the PMOS row in its n-well under the vdd rail, all inside one substrate ring.

### Drawing

- xmn1 and the four xmn2 units stand in one row of 2/8 units in the order 2a 2b 1 2c 2d, so that xmn1 and the four share one centroid, with a dummy on vss at each end. Each pair of xmn2 units shares its drain. xmn1 has a diffusion of its own between the pairs, since its source is vss and theirs is degen.
- xmn3, the half unit that sets pcas, follows the right dummy on the same edge and the same nbias track. xms2 is also a unit on nbias, but it only has to outsink the start-up's pull-up of 10 to 70 nA, so it stands with the start-up at the row's far end, where its gradient does not matter.
- The cascode xmnc is four fingers of 2/2, so that it keeps the row's 2 um height, and sits beside the array with xmn4.
- xmp1 and xmp2 stand side by side in the PMOS row, each 4/8 with its source on the left, between two dummies with every terminal on vdd, under one LVTN. xmp4 and xmp3 follow them.
- The degeneration resistor is four units of res_high_po 0.69 x 43 lying along x on a 1.2 um pitch in one RPM, with a dummy unit below and above. From the bottom they are a dummy, xr4, xr3, xr2, xr1 and a dummy, joined by met1 at alternate ends, so that degen and xr4's vss end are both at the left. Each dummy has its heads shorted by met1 on vss, so LVS drops it.
- Each unit is drawn as Magic's PCell draws the 0.69 unit: one licon slot of 0.19 x 2.0 at each head, li1 0.69 wide, a 2 x 6 array of mcon, met1 0.59 wide, and RPM 0.29 beyond the poly's sides. The POLYRES marker covers the 43 um body only.
- The start-up's NMOS (xms2, xms3 and xms4 on a shared pbias drain, xms6) and xparkn sit at the NMOS row's right end, 40 um or more from the array. The pull-up chain xms1a to xms1c is one diffusion of three 0.42/20 fingers at the PMOS row's right end, beside xms5 and the two park switches.
- The kit inverter stands upright at the NMOS row's right end, with VGND on the p-tap rail. An n-tap on VPWR's extension ties its n-well, and vdd comes down to it on met3 from the PMOS row's rail.
- Each row's gate heads face the channel and reach only the tracks on their own side of it. A net that both rows use has a track on each side, joined by a met3 riser. degen climbs from xr1's head to its track on met2.
- Every NMOS lies within 4 um of the p-tap rail and every PMOS within 6 um of the n-tap rail.

The array's columns are the dictionary `ARRAY` in the NMOS row's section of the script.

Places are from the lower left corner of the cell's boundary.

| Port | Metal | Place |
|---|---|---|
| nbias, pbias, en_b, en, pcas | met2 | right edge, on their 0.6 um tracks, centred at y = 18.33, 20.33, 22.33, 23.33 and 24.33 um |
| vdd | met2 | top edge, 1.6 um wide from x = 21.75 to 23.35 um, above xmp2's source |
| vss | met2 | bottom edge, 2.1 um wide from x = 2.36 to 4.46 um, on the ring below xr4's vss end |

### Straps

Extraction is capacitance only, so the straps below are calculated from the drawn widths with the sheet and via resistances of the table under "Straps between the blocks". The resistor's inner heads and joints belong to every unit alike and are left out.

At tt the bias_current bench's operating point on the schematic gives xmn1 a gm of 10.3 uS at 1.01 uA and each xmn2 unit 4.23 uS at 0.25 uA. Against the 83 kohm of degeneration, a resistance dR in series with it therefore moves the current by about -dR / 45 kohm, and a lift dV of xmn1's source by about +dV / 45 mV, since 1/gm of xmn1 (97 kohm) less that of the four units together (59 kohm) takes 38 kohm off the 83 kohm.

| Strap | Drawn | Resistance |
|---|---|---|
| xr4's vss head, mcon | 12 in parallel | 0.78 ohm |
| met1 from the head to the ring | 2.1 um wide, 3.1 um long | 0.18 ohm |
| via onto the vss pad | 12 in parallel | 0.38 ohm |
| degeneration's return, total | | 1.3 ohm |
| each xmn2 source column to the degen track | 5 mcon, 2.6 um of met1 at 0.4 um, 1 via | 7.2 ohm |
| degen track to the riser | met2 at 0.6 um, 9.2 um carrying all four units, then 17.2, 11.7 and 17.2 um carrying three, two and one | 1.9, 3.6, 2.5 and 3.6 ohm |
| the units' mean source above the riser | | 6.6 ohm |
| degen riser down to xr1's head | met2 2.1 um wide, 8.7 um long | 0.52 ohm |
| via and mcon on xr1's head | 6 and 12 in parallel | 0.75 and 0.78 ohm |
| array's source strap, total | | 8.6 ohm |
| xmn1's source column to the p-tap rail | 5 mcon, 2.8 um of met1 at 0.4 um | 2.7 ohm at 1.0 uA |
| p-tap rail to the ring | met1 0.8 um wide, 30.4 um, carrying xmn1's, xmn3's and xmn4's 2.0 uA | 4.8 ohm |
| ring to the vss pad | met1 0.8 um wide, 10.4 um down the left side and 1.8 um along the bottom | 1.9 ohm |
| xmn1's source above the pad | | 16 uV |

- The degeneration's return and the array's source strap add 9.9 ohm to the 83 kohm, which takes 2.2e-4 off the current.
- xmn1's source sits 16 uV above the vss pad, since the p-tap rail also returns xmn3 and xmn4. That adds 3.6e-4 to the current.
- Together they raise bias_current_tt by about 1.4e-4, 0.14 nA, which the extraction cannot show. The metal's temperature coefficient of 3.2e-3 on 10 ohm is 0.03 ohm/K against the resistor's 43 ohm/K.
- The units' sources differ by up to 4.8 uV along the degen track, unit 2d's highest. The mean enters the figures above.

The pbias mirror's vdd comes from the top edge on a met2 strap 1.6 um wide and 2.6 um long (0.2 ohm) and 10 vias in parallel (0.45 ohm), which carry the block's 3.0 uA and lift every source alike by 2 uV. From there the n-tap rail's met1, 0.8 um wide, runs 8.6 um to xmp1's source column (1.3 ohm), while xmp2's source column stands under the strap. xmp1's source therefore sits 1.3 uV below xmp2's. With xmp1's gm/I of 6.6 /V at tt that is 9e-6 between the two branches, and about 2e-5 of the current.

### Results

From `signoff run signoff/tsm_bias.toml` on the drawn block, in CI on commit 558a98a. The bias_current bench runs the block alone, enabled, and reads the reference current through a bench copy of xmn1 (2/8) whose drain is held at 0.9 V.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 29 devices and 7 ports match, the four dummy MOSFETs and two dummy resistors dropped |
| wiring capacitance, C only | 357 fF, of which 133 fF lies between vdd and vss, and 108 fF on nbias, 39 fF on pbias and 34 fF on pcas |
| bias_current_tt, 0.91 to 1.11 uA | 1.0093 uA |
| bias_current_ss_cold, 0.63 to 0.77 uA | 0.6950 uA |
| bias_current_ff_hot, 1.42 to 1.74 uA | 1.5797 uA |
| planted fault `array_source_left_off` | caught by LVS (12 nfet_01v8 in the layout, 11 in the schematic, parallel ones as one) and by each corner's row (0.7499, 0.5200 and 1.1597 uA) |

The schematic gives 1.0099, 0.6959 and 1.5803 uA (`signoff sim signoff/tsm_bias.toml bias_current --schematic`). The current moves by a factor of 2.3 over the corners, so each corner's row holds it within 10 % of its own schematic value, and a 3:1 array, 25 to 27 % low, fails at every corner.

At the eight crossings of `bench/crossings.toml`, where the current runs from 0.658 to 1.716 uA, the drawn block gives 0.05 to 0.12 % less than its schematic (`signoff sim` of bias_current with a scratch configuration that adds those corners to `signoff/tsm_bias.toml`). At DC the drawing differs from the schematic only in its junction areas, which its shared diffusions make other than the schematic's ad and as, and in xmnc, which is simulated as four devices of 2/2 in place of one of 8/2.

The extracted nbias, pbias and pcas carry 108, 39 and 34 fF on the block alone, where the schematic's wire loads had 30, 30 and 20 fF, since nbias runs the whole width of the block on a track in each half of the channel.

With the extracted block in a scratch copy of `signoff/sietempmonitor.toml`, and tsm_follower from its schematic, the powerdown bench at tt gives 16.74 us for the core to settle after en rises and 0.0036 uA with en low, against 16.65 us and 0.0037 uA with the block's schematic (`signoff sim ... powerdown --corner tt`). The startup bench gives these core settling times, drawn against schematic:

| Corner | 100 us ramp | 1 us ramp |
|---|---|---|
| tt | 0 / 0 us | 11.94 / 12.28 us |
| ss_cold | 11.67 / 6.97 us | 15.23 / 15.02 us |
| ff_hot | 0 / 0 us | 10.66 / 10.72 us |

At ss_cold on the 100 us ramp both views overshoot to 1.008 of the final core current at 8 us and dip near 12 us, the drawn block's to 0.9907 and the schematic's to 0.9913. Only the first crosses the 1 % line, so the settling time jumps by 4.7 us while the waveforms differ by less than 0.1 %. core_settle keeps 13 us of margin to its 25 us. A time of 0 means that the core had settled when the supply reached 1.62 V.

degen is labelled on its riser although it is no port, since the startup and powerdown benches probe it and a planted layout fault keeps only labelled names.

## tsm_follower

`tsm_follower.py` draws tsm_follower with klayout.db and writes `build/gds/tsm_follower.gds`, which is not committed. It draws the MOSFETs, both MIMs and the poly resistors from shapes, the 0.69 um res_high_po units as Magic's PCell draws them. `signoff/tsm_follower.toml` checks the drawing.

The cell is 102.0 x 67.9 um (6,930 um²). The bottom band holds the NMOS row on the substrate ring's bottom side, a channel of met2 tracks and the PMOS row. The top band holds, from the left, the well filter's MIM, the input pair in its own n-well and the Miller MIM.

### Drawing

- The lvt input pair is two rows of fingers of 10/1, each side sixteen fingers, eight in each row. Fingers come in pairs that share a drain, A B B A A B B A in the top row and B A A B B A A B in the bottom one, so that xm1 (A) and xm2 (B) share the pair's centroid in x and in y. Every other column is the tail.
- Each row ends in a dummy finger at both ends, on a diffusion of its own with every terminal on well, so LVS drops it.
- The pair has its own n-well on net well, with an n-tap ring and a tap strip between the rows. The gate heads face the strip and meet on vfb and vtap tracks beside it, and d1, tail and d2 run on tracks beyond each row's outer edge.
- The mirror load stands at the NMOS row's left end as two diffusions side by side, xm3 and xm4 with their drains facing each other across the gap and a dummy on vss at each outer end.
- xm6 is one finger of 7.47/4, as in the schematic. Two fingers of 3.735 have a higher threshold, and a scratch run of the schematic with xm6 split that way gave 0.1 to 0.3 mV more systematic offset. The pull-down and the two park switches stand beside it.
- xm5 (two fingers of 5/8) and xm7 (four of 7/8) share an n-well on vdd above the channel. Its n-tap rail takes every source and carries a met2 strap out to the vdd port.
- Each row's gate heads face the channel and reach only the tracks on their own side of it. tail and vout have a track on each side, joined by met3 risers. tail, d1 and d2 come down from the pair on met3 risers that land on every track of their net.
- The well filter's MIM is one plate of 31.6 x 31.6, well on the top plate and vss on the bottom plate, with xwellr under it as sixteen straight units of 0.69 x 25 um joined by met1 at alternate ends. The bottom plate shields the units from the top plate. The first unit's free head goes down to the vdd rail on met2 and the last unit's across to the pair's ring. The top plate reaches the ring by a met4 tab and a via stack on the ring's left side, and the bottom plate drops to the substrate ring's left side.
- The Miller MIM is one plate of 25 x 25, d2 on the top plate (met4) and cz on the bottom plate (met3), as the netlist has it. xr1 lies under it as four straight units of 0.69 x 22.25 um, and the schematic has the same four units in series. A met3 tongue of the bottom plate takes the first unit's head outside the capacitor, the last unit's head goes up to met3 and down to the vout track, and the top plate comes down to the d2 track by a met4 tab.
- A p-tap ring on vss closes the cell. met4 is used only for the two top plates and their tabs.

The pair's rows are the strings `DAABBBBAAAABBBBAAD` and `DBBAAAABBBBAAAABBD` at the top of the pair's section of the script, and the columns follow from them.

Places are offsets from the lower left corner of the cell's outline, which lies 0.125 um outside the substrate ring.

| Port | Metal | Place |
|---|---|---|
| vout | met3, 1.2 um | bottom edge, x = 44.8 to 46.0 um |
| vfb | met3, 1.2 um | bottom edge, x = 47.8 to 49.0 um, 3 um right of vout |
| vss | met2, 3.0 um | bottom edge, x = 59.6 to 62.6 um, on the substrate ring below xm6's source |
| vtap | met3, 1.2 um | top edge, x = 59.8 to 61.0 um |
| vdd | met2, 1.2 um | left edge, y = 26.6 to 27.8 um |
| en_b | met2, 0.6 um | right edge, y = 13.3 to 13.9 um |
| pbias | met2, 0.6 um | right edge, y = 17.3 to 17.9 um |
| nbias | met2, 0.6 um | right edge, y = 21.2 to 21.8 um, a stub that no device uses |

netgen matches nbias as a port with nothing on it.

### Straps

Extraction is capacitance only, so the straps below are calculated from the drawn widths with the sheet and via resistances of the table under "Straps between the blocks". via3 (3.41 ohm each) and met4 (0.047 ohm/sq) come from the same tech file. A column that collects current along a diffusion is counted at a third of its length, the mean drop of a uniformly fed line.

| Strap | Drawn | Resistance |
|---|---|---|
| vout, xm6's drain column | 20 mcon, met1 0.4 um wide along 7.47 um of diffusion and 1.6 um on to the track | 1.7 ohm |
| vout, via onto the track | 1 | 4.5 ohm |
| vout, N track to the riser | met2, 11.0 um at 0.6 um | 2.3 ohm |
| vout, via2 and riser to the edge | 3 via2, met3 10.5 um at 1.2 um | 1.6 ohm |
| vout, xm6 to the port | | 10.1 ohm |
| xm6's source to the vss port | 20 mcon, the source column (1.0 ohm), 18 vias on the pad below it | 1.7 ohm |
| load sources, xm3's column to xm4's along the ring | met1 0.8 um wide, 26.7 um | 4.2 ohm |
| load sources, xm4's column to the vss pad | the same ring, 17.9 um | 2.8 ohm |
| well ring, from the pad to its far side | met1 0.8 um wide, 140 um round, two halves in parallel | 5.5 ohm |
| well MIM's top plate to the ring | met4 tab, 15 via3, 10 via2, 12 vias | 1.0 ohm |

- vout. The sense leaves none of the block's output path out. vfb has its own riser from the pair's gate tracks to the bottom edge and carries no current, so the top cell can join it to vout at the pin, and then the 10.1 ohm here and the top cell's strap to the pin all lie inside the loop. At DC no current leaves by the vout port. xm7's 7 uA comes down the vout riser from the P track to the N track and returns through xm6, which puts about 60 uV on xm6's drain, inside the loop. The sampling kick does pass through the path, but 10 ohm against the 2 pF is a time constant of 20 ps.
- The output stage's vss return. xm6's source column lands on the ring right above the vss pad, so its 7 uA (11 uA at ff_hot, 125 C) lifts xm6's source by 12 to 19 uV. d2 follows it, and through the first stage's gain of a hundred or more that is under 0.2 uV at the input. None of it reaches the load's sources, which join the ring to the left of the pad.
- The load's sources. xm3's and xm4's currents share the ring on their way to the pad, so xm3's source sits 1.25 uA x 4.2 ohm = 5.2 uV above xm4's at tt, and 8 uV with the larger tail current at ff_hot. The load's gm/I lies below the pair's in weak inversion, so this is less than 8 uV at the input, under 2 % of follower_systematic_offset's window.
- The well's ring carries only the leakage of the pair's junctions and n-well, which xwellr also carries, so its drop is far under a microvolt and common to both sides of the pair. In the filter its 6.5 ohm at most is 3e-5 of xwellr's 190 kOhm and, with the 2 pF, puts a zero near 12 GHz.

The d2 track from the pair's riser to the Miller MIM's tab (18.3 um of met2, 3 via2, 9 via3 and 23 um of met4 at 1.2 um) is about 6 ohm, and the vout track's run from xm6 on to xr1's last head is about 13 ohm, 0.03 % of xr1.

### Results

From `signoff run signoff/tsm_follower.toml` on the drawn block, in CI on commit 558a98a. The follower_offset bench holds the extracted block in unity gain, with vfb on vout, pbias from one bias unit into the unit's diode of 4/8, en_b at vss and 2 pF on vout. vtap sits at 1.8 mV/K times the corner's temperature, where the trimmed output sits.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen | 17 devices and 8 ports match |
| wiring capacitance, C only | 654 fF |
| follower_systematic_offset, -500 to +500 uV | +35.9 uV at ss_cold, +52.1 at tt, +64.4 at ff_hot |
| planted fault `pair_dummy_on_vfb` | caught by LVS (xm1 W=170 in the layout, 160 in the schematic) and by follower_systematic_offset (+2.82 to +3.39 mV) |

The schematic gives +156.6 uV at ss_cold, +147.2 at tt and +147.4 at ff_hot (`signoff sim signoff/tsm_follower.toml follower_offset --schematic`). The drawing's xm5 and xm7 are fingers of 5 and 7 um, and a scratch run of the schematic with the same fingers gives +35.9, +52.2 and +63.3 uV, so the difference is the narrow-width threshold of those fingers.

Of the wiring capacitance, 256 fF lies between well and vss, mostly the pair's n-well on the substrate, and 54 fF between d2 and cz. That is Magic's met4-to-met3 overlap over the Miller plate, which the top plate shields in the part, so the extracted Miller capacitance reads 4 % high.

Each 0.69 um unit brings a head of about 409 ohm in the kit's combined model, 1 % of xr1's 42 kOhm, so the schematic has the same four units in series as the drawing. That raises follower_loop's loaded phase margin at tt from 67.66 to 68.71 degrees, and dropping the `cw_*` loads takes it to 68.87 (`signoff sim signoff/sietempmonitor.toml follower_loop --corner tt`, schematic of tsm_follower). With the extracted tsm_follower in a scratch copy of that configuration, follower_loop's loaded margin reads 71.27 degrees at ss_cold, 65.86 at tt and 59.56 at ff_hot, against 74.67, 68.87 and 61.80 on the schematic, and the loaded crossover moves from 2.49 to 2.34 MHz at tt.

In the same scratch configuration, settle gives 0.069 / 0.064 / 0.061 mV at ss_cold / tt / ff_hot against 0.036 / 0.032 / 0.029 mV with the schematic follower, and psrr gives a least rejection of 24.4 / 25.7 / 25.3 dB against 24.0 / 25.3 / 24.8 dB and 46.2 / 43.9 / 40.7 dB at 1 MHz against 44.6 / 41.4 / 39.0 dB. The extracted follower rejects 2.8 dB less at 10 MHz and 4.8 to 6.5 dB less at 100 MHz, still 35.6 dB or more. The ripple bench at ss_cold gives a shift of 0.249 mV, of which 0.241 mV is already on vtap. Each is a `signoff sim` of one bench at each corner, with and without the follower's layout key, and the ripple bench ran with the layout key only.

At the crossings the extracted block's offset reads +36.4 uV at ss, 125 C and 1.62 V, +74.9 uV at ff, 125 C and 1.62 V, and +78.7 uV at ff, -40 C and 1.98 V (`signoff sim signoff/tsm_follower.toml follower_offset` with `--at`). tt with the resistors high and low was not run, since no resistor carries the follower's DC current.

## The top cell

`sietempmonitor.py` reads the six blocks' GDS from `build/gds/`, places them, and joins them with straps drawn by hand. It writes `build/gds/sietempmonitor.gds`, and `make lef` has Magic write the LEF abstract `build/lef/sietempmonitor.lef` from it (`sietempmonitor_lef.tcl`), with every inner shape hidden under obstructions. Neither file is committed. `signoff/sietempmonitor_macro.toml` checks the whole macro, and `make layout-plot` draws `doc/sietempmonitor_layout.png` from it.

The macro is 543.0 x 253.7 um (137,757 um²), of which the six blocks take 92,970 um².

### Floor plan

- tsm_ptat stands over tsm_core with their left edges in line, so that its na and eb exits drop straight onto tsm_core's ea and eb pins across the channel between them.
- tsm_amp, flipped left to right, stands right of tsm_ptat with en, pgate and nbias facing the gap between them. tsm_bias, flipped too, stands over tsm_amp with its ports facing the same gap, where pcas meets tsm_ptat's riser on its right edge.
- tsm_mirror and tsm_follower share the bottom row with tsm_core, above the pins. The follower is flipped so that pbias, en_b and nbias arrive on its left and vdd on its right.
- Straps run across on met2 and along on met3, with the long vdd and vss straps on met4. None crosses a block, apart from the vdd feed that lies on tsm_ptat's own source strap.
- The nets between the blocks are labelled on their straps, so that a bench still finds nb, eb and the op-amp's nodes in an extraction that fails to match.

### Pins

Every pin is on the bottom edge (y = 0) and labelled on the pin purpose of its metal, which Magic turns into a port for the LEF.

| Pin | Metal | x (um) |
|---|---|---|
| vss | met3, 16 um wide | 205.45 to 221.45 |
| trim0 .. trim4 | met2, 0.26 um wide, on a 1.38 um pitch | 229.41 to 235.19, straight below tsm_mirror's inputs |
| vdd | met3, 8 um wide | 239.64 to 247.64 |
| vout | met3, 4.2 um wide | 397.92 to 402.12 |
| en | met3, 1.2 um wide | 451.33 to 452.53 |

### Returns to vss

Four straps leave the vss pin, and they meet nowhere else in metal.

- tsm_core's pad: met3 of 4 um along the bottom edge for 189 um, 80 via2 and a met2 stub of 3.5 um up to the pad, about 2.9 ohm. It carries only the pnp collectors' current, at most 5.8 uA, so the pad sits at most 17 uV above the pin. No other block's return passes the base star, and the collectors' 17 uV of VCB moves no figure.
- The string's bottom in tsm_mirror: met3 of 3 um up the gap beside tsm_core, 49 via2 and met2 into the block's vss strip, about 0.9 ohm. It carries the string's current, 1.4 to 2.9 uA, and the vtap capacitor's charge, so vtap sits at most 2.6 uV, 0.0014 C, above the pin, and 1.1 uV more inside the block.
- The follower: met4 of 3 um under the bottom row for 166 um, and a via stack and met2 stub up to its pad, about 3.3 ohm. Its 9.5 to 15 uA lift the whole follower by at most 50 uV, which its input does not see, since the load's and the output stage's sources move together.
- The rest: met3 of 3 um up the gap beside tsm_core, met4 along the channel to tsm_ptat's vss bar and to the gap beside tsm_ptat, and met3 up that gap to tsm_amp's top rail and under tsm_bias to its pad. tsm_ptat's lift, tsm_amp and tsm_bias return here, together at most about 15 uA on 2.5 ohm to tsm_ptat's bar. That lifts all nine pnp bases and the bias sinks alike.

### eb

The top cell's part of eb is tsm_ptat's met3 exit continued at 2.4 um for 37.5 um down to tsm_core's eb pin, 0.73 ohm with no via. With tsm_ptat's 2.2 ohm the strap is 2.9 ohm of the 5 ohm budget. Its coefficient adds 2.5e-3 ohm/K, 0.7 % of R1's correction, about -0.003 K at 125 C by the scratch run in section "Straps between the blocks".

inn, the op-amp's sense of ea, leaves the ea strap 2.5 um above tsm_core's ea pin on its own met2, and nb runs from tsm_ptat's sense exit to the pair's inp on its own met2. Neither carries current.

### What the top level adds

Extraction is capacitance only. The top level's share of each net is the whole macro's extraction less the six blocks' own (`signoff extract` of `signoff/sietempmonitor_macro.toml` and of `signoff/sietempmonitor.toml`, summed by net, commit ccd3b41). The old column is the wire load that the top netlist carried before the top cell was drawn.

| Net | Top level | Blocks | Old wire load |
|---|---|---|---|
| pbias | 80 fF | 97 fF | 20 fF |
| en | 54 fF | 38 fF | |
| en_b | 50 fF | 28 fF | |
| tail | 41 fF | 274 fF | |
| dn | 37 fF | 321 fF | |
| nbias | 36 fF | 163 fF | 30 fF |
| dp | 36 fF | 930 fF | |
| copy | 26 fF | 109 fF | |
| vtap | 16 fF | 466 fF, and the 10 pF MIM | 10 fF |
| base, ea | 15 fF each | 83 and 375 fF | |
| pgate | 12 fF | 668 fF | 30 fF |
| nb | 6 fF | 359 fF | |
| pcas | 3 fF | 81 fF | 20 fF |
| vout | 2 fF | 77 fF, and the ADC's 2 pF | 20 fF |
| eb | 1.3 fF | 35 fF | |

The main configuration lists the leaves, so none of its benches holds these straps, and the top netlist no longer carries wire loads, since LVS refuses ideal elements. The follower_loop bench, which places the follower and tsm_bias apart, takes pbias, nbias and vtap's figures above as its loads.

We ran ptat, psrr, settle and ripple at the three corners on the whole extracted macro (a scratch copy of `signoff/sietempmonitor_macro.toml` with those benches) and on the six extracted leaves (`signoff/sietempmonitor.toml`), before trim, on commit ccd3b41. ptat ran at tt only.

| Figure | Whole macro, ss_cold / tt / ff_hot | Leaves |
|---|---|---|
| slope and nonlinearity at tt | 1.80148 mV/K, 0.1090 C | 1.80148 mV/K, 0.1090 C |
| least supply rejection, 100 Hz to 100 MHz | 24.7 / 26.0 / 25.4 dB | 24.3 / 25.6 / 25.2 dB |
| supply rejection at 1 MHz | 43.5 / 44.1 / 40.9 dB | 45.3 / 42.8 / 40.2 dB |
| supply rejection at 10 MHz | 35.4 / 36.0 / 34.9 dB | 39.2 / 39.8 / 38.8 dB |
| supply rejection at 100 MHz | 36.8 / 39.9 / 41.0 dB | 32.4 / 34.3 / 35.0 dB |
| settling error | 0.067 / 0.064 / 0.061 mV | 0.070 / 0.065 / 0.061 mV |
| ripple_shift | 0.329 / 0.277 / 0.271 mV | 0.230 / 0.191 / 0.196 mV |

- The straps move no DC figure, as capacitance cannot.
- They take about 4 dB off the rejection at 10 MHz and add 4 to 6 dB at 100 MHz. The least rejection and the 1 MHz figure stay within 2 dB, and `signoff/sietempmonitor_macro.toml` holds both of those rows on the whole macro at every corner.
- They raise the ripple bench's shift by 0.07 to 0.10 mV, still under a third of its 0.9 mV. We have not split that rise by net. The ripple bench takes about 8 minutes a corner on the whole macro, so it is not one of the macro's CI rows.

### Results

From `signoff run signoff/sietempmonitor_macro.toml` on the whole drawn macro, before trim, in CI on commit 558a98a:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, netgen, against netlist/sietempmonitor.spice and the six blocks' netlists | 506 devices and 9 ports match |
| LEF, build/lef/sietempmonitor.lef | size, pins on their own nets' metal and obstruction cover |
| macro_slope, 1.7915 to 1.8115 mV/K at tt | 1.80148 mV/K |
| macro_nonlinearity, at most 0.159 C at tt | 0.109 C |
| macro_supply_rejection_1mhz, at least 26 dB | 44.1 / 43.5 / 40.9 dB at tt / ss_cold / ff_hot |
| macro_supply_rejection_least, at least 20 dB over 100 Hz to 100 MHz | 26.0 / 24.7 / 25.4 dB at tt / ss_cold / ff_hot |
| planted fault `trim_straps_crossed` | caught by LVS, and by macro_slope at 1.7438 mV/K |

The whole macro's extraction holds 9,975 fF of wiring capacitance.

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

The error at -40 C moves by +0.008 to +0.009 K. At 5 ohm the strap costs about a twentieth of the 100 ohm case, as the linear estimate predicts, and no row moves by a visible amount. The budget is met by drawing, not by a bench. tsm_ptat's part, from the segment's contacts to its bottom edge, is 2.2 ohm (section tsm_ptat), and the top cell's strap to tsm_core's eb pin is 0.73 ohm (section The top cell), 2.9 ohm in all.

### nb and ea

The op-amp's inputs carry no current, so each is taken by its own sense wire: nb from the top of R1, apart from the copy's and source b's feed, and the pair's inp from tsm_core's ea pin, where Q1's current arrives. A shared wire would add its drop, and its metal coefficient, to delta-VBE.

### The string's bottom and the vtap capacitor

vout is single-ended on vss, so any resistance that the string's bottom shares with other return current adds I R to vout. The macro's 20 to 38 uA changes with temperature and corner. The string's bottom and the vtap capacitor's bottom plate (met3) therefore return to the vss pin by a strap of their own, apart from the follower's output stage and the bias return. 1 ohm shared with 30 uA would be 30 uV, about 0.02 C.

### The source stacks' vdd

The three source stacks share one vdd strap, so its drop is common to all three and moves no ratio.

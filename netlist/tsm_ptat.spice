.subckt tsm_ptat vdd vss pbias pgate pcas na nb eb base copy

* SOURCE STACKS
* Three 80/20 lvt in series act as one 80/60 device, 4800 um2 at Vov near 0.3 V.
* A current mismatch e between a and b costs about e/ln 8 of gain that does not trim out, since the
* lift is common. The copy's error goes straight into the gain and follows gm/I over temperature, so
* 1 mV of threshold between the copy and the core moves the trimmed error at 125 C by about 0.7 K.
* The three stacks sit in this one block so that they are drawn as one common-centroid array.
xsa1 sa1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsa2 sa2 pgate sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsa3 sa3 pgate sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xca na pcas sa3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vdsat

xsb1 sb1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsb2 sb2 pgate sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsb3 sb3 pgate sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcb nb pcas sb3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

xsc1 sc1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ copy, feeds the R2 string in tsm_mirror
xsc2 sc2 pgate sc1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsc3 sc3 pgate sc2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcc copy pcas sc3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the string's top sits 0.3 to 0.7 V below na, which the cascode absorbs

* BASE LIFT
* One pbias unit and the pnp base currents run through eight 71 um units, about 130 kOhm, from the pnp
* bases to vss. The lift is common to both branches, so the sources' mismatch no longer drops across
* it as an offset, and it lifts the op-amp's input to about 0.7 V at 125 C.
xlift base pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pbias unit, about 1 uA
xrl1 base lift1 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl2 lift1 lift2 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl3 lift2 lift3 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl4 lift3 lift4 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl5 lift4 lift5 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl6 lift5 lift6 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl7 lift6 lift7 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrl8 lift7 vss vss sky130_fd_pr__res_high_po w=1.41 l=71

* R1
* 24.875 units of the string's own 1.41/3.5 unit and one n+ diffusion segment of 357 Ohm, about
* 27.3 kOhm in all, put the slope at code 16 on 1.80 mV/K. The units are the string's, so the tap ratio
* has no temperature coefficient under any of the kit's descriptions of res_high_po, which differ in the
* head. The n+ segment, whose coefficients every model set gives alike (tc1 1.42e-3 against about
* 0.41e-3 for the unit), makes R1 rise about 13 ppm/K faster than the string, so the gain falls with
* temperature and cancels most of delta-VBE's growth beyond PTAT.
* Twenty-four units in series and one unit beside seven more make 24.875 units.
xr1s01 nb r1s01 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s02 r1s01 r1s02 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s03 r1s02 r1s03 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s04 r1s03 r1s04 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s05 r1s04 r1s05 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s06 r1s05 r1s06 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s07 r1s06 r1s07 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s08 r1s07 r1s08 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s09 r1s08 r1s09 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s10 r1s09 r1s10 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s11 r1s10 r1s11 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s12 r1s11 r1s12 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s13 r1s12 r1s13 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s14 r1s13 r1s14 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s15 r1s14 r1s15 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s16 r1s15 r1s16 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s17 r1s16 r1s17 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s18 r1s17 r1s18 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s19 r1s18 r1s19 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s20 r1s19 r1s20 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s21 r1s20 r1s21 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s22 r1s21 r1s22 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s23 r1s22 r1s23 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1s24 r1s23 r1split vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1p r1split r1diff vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q1 r1split r1q1 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q2 r1q1 r1q2 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q3 r1q2 r1q3 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q4 r1q3 r1q4 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q5 r1q4 r1q5 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q6 r1q5 r1q6 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1q7 r1q6 r1diff vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1d r1diff eb vss sky130_fd_pr__res_generic_nd w=2 l=6 $ 3 squares of n+, 1.3 % of R1

* EMITTER FILTER
* The op-amp pair's gate-drain overlap couples dn's supply ripple into na, and Q1's junction
* rectifies it, which lowers delta-VBE. Both inputs get the same capacitor, because 5 pF on na
* alone made the branches charge apart at start-up and doubled the core's settling at ss_cold.
xfiltera na vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF takes about a third off Q1's emitter-base ripple above 10 MHz
xfilterb nb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ matched to xfiltera
.ends tsm_ptat

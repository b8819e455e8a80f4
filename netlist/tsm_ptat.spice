.subckt tsm_ptat vdd vss pbias pgate pcas na nb eb base

* CORE SOURCES
* Three 80/20 lvt in series act as one 80/60 device, 4800 um2 at Vov near 0.3 V.
* A current mismatch e here costs about e/ln 8 of gain that does not trim out, since the lift is common.
xsa1 sa1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsa2 sa2 pgate sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsa3 sa3 pgate sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xca na pcas sa3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vdsat

xsb1 sb1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsb2 sb2 pgate sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsb3 sb3 pgate sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcb nb pcas sb3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
* Two parallel strings of 45 units of 1.41/4.065, about 1.19 kOhm each, put the slope at code 16 on
* 1.80 mV/K. The units are longer than the string's 1.41/3.5 on purpose. Their head, whose temperature
* coefficient differs from the body's, is a smaller share, so R1 rises faster than the string (11 ppm/K
* at 27 C, about 15 ppm/K on average over the range) and the gain falls with temperature. This cancels
* most of delta-VBE's growth beyond PTAT, which left a nominal part 0.55 C high at 125 C after trim.
xr1a01 nb r1a01 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a02 r1a01 r1a02 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a03 r1a02 r1a03 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a04 r1a03 r1a04 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a05 r1a04 r1a05 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a06 r1a05 r1a06 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a07 r1a06 r1a07 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a08 r1a07 r1a08 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a09 r1a08 r1a09 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a10 r1a09 r1a10 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a11 r1a10 r1a11 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a12 r1a11 r1a12 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a13 r1a12 r1a13 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a14 r1a13 r1a14 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a15 r1a14 r1a15 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a16 r1a15 r1a16 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a17 r1a16 r1a17 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a18 r1a17 r1a18 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a19 r1a18 r1a19 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a20 r1a19 r1a20 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a21 r1a20 r1a21 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a22 r1a21 r1a22 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a23 r1a22 r1a23 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a24 r1a23 r1a24 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a25 r1a24 r1a25 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a26 r1a25 r1a26 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a27 r1a26 r1a27 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a28 r1a27 r1a28 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a29 r1a28 r1a29 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a30 r1a29 r1a30 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a31 r1a30 r1a31 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a32 r1a31 r1a32 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a33 r1a32 r1a33 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a34 r1a33 r1a34 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a35 r1a34 r1a35 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a36 r1a35 r1a36 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a37 r1a36 r1a37 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a38 r1a37 r1a38 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a39 r1a38 r1a39 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a40 r1a39 r1a40 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a41 r1a40 r1a41 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a42 r1a41 r1a42 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a43 r1a42 r1a43 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a44 r1a43 r1a44 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1a45 r1a44 eb vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b01 nb r1b01 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b02 r1b01 r1b02 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b03 r1b02 r1b03 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b04 r1b03 r1b04 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b05 r1b04 r1b05 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b06 r1b05 r1b06 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b07 r1b06 r1b07 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b08 r1b07 r1b08 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b09 r1b08 r1b09 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b10 r1b09 r1b10 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b11 r1b10 r1b11 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b12 r1b11 r1b12 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b13 r1b12 r1b13 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b14 r1b13 r1b14 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b15 r1b14 r1b15 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b16 r1b15 r1b16 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b17 r1b16 r1b17 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b18 r1b17 r1b18 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b19 r1b18 r1b19 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b20 r1b19 r1b20 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b21 r1b20 r1b21 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b22 r1b21 r1b22 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b23 r1b22 r1b23 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b24 r1b23 r1b24 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b25 r1b24 r1b25 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b26 r1b25 r1b26 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b27 r1b26 r1b27 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b28 r1b27 r1b28 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b29 r1b28 r1b29 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b30 r1b29 r1b30 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b31 r1b30 r1b31 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b32 r1b31 r1b32 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b33 r1b32 r1b33 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b34 r1b33 r1b34 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b35 r1b34 r1b35 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b36 r1b35 r1b36 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b37 r1b36 r1b37 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b38 r1b37 r1b38 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b39 r1b38 r1b39 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b40 r1b39 r1b40 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b41 r1b40 r1b41 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b42 r1b41 r1b42 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b43 r1b42 r1b43 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b44 r1b43 r1b44 vss sky130_fd_pr__res_high_po w=1.41 l=4.065
xr1b45 r1b44 eb vss sky130_fd_pr__res_high_po w=1.41 l=4.065

cw_na na vss 10f
cw_nb nb vss 10f
cw_base base vss 10f
cw_pcas pcas vss 20f
.ends tsm_ptat

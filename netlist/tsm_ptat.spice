.subckt tsm_ptat vdd vss pgate pcas na nb ea eb

* CORE SOURCES
* Three 80/20 lvt in series act as one 80/60 device, 4800 um2 at Vov near 0.3 V.
* A current mismatch e here costs (1/ln 8 + Rlift/R1)*e of gain that does not trim out.
xsa1 sa1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsa2 sa2 pgate sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsa3 sa3 pgate sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xca na pcas sa3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vdsat

xsb1 sb1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsb2 sb2 pgate sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsb3 sb3 pgate sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcb nb pcas sb3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LIFT RESISTORS
* Four 71 um units a side, about 66 kOhm, lift the op-amp's input to 0.7 V at 125 C. Rlift/R1
* multiplies the sources' mismatch into a non-trimming offset, so the lift is no larger.
xrla1 na la1 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrla2 la1 la2 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrla3 la2 la3 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrla4 la3 ea vss sky130_fd_pr__res_high_po w=1.41 l=71
xrlb1 nb lb1 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrlb2 lb1 lb2 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrlb3 lb2 lb3 vss sky130_fd_pr__res_high_po w=1.41 l=71
xrlb4 lb3 r1t vss sky130_fd_pr__res_high_po w=1.41 l=71

* R1
* Two parallel strings of 51 string units (1.41/3.5, about 1.08 kOhm) give 25.5 units, so tap 16 at
* 250 units sets a trim step of exactly 1/250 while the slope at code 16 lands near 1.80 mV/K.
* Identical units keep the tap ratio free of temperature coefficient.
xr1a01 r1t r1a01 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a02 r1a01 r1a02 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a03 r1a02 r1a03 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a04 r1a03 r1a04 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a05 r1a04 r1a05 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a06 r1a05 r1a06 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a07 r1a06 r1a07 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a08 r1a07 r1a08 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a09 r1a08 r1a09 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a10 r1a09 r1a10 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a11 r1a10 r1a11 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a12 r1a11 r1a12 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a13 r1a12 r1a13 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a14 r1a13 r1a14 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a15 r1a14 r1a15 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a16 r1a15 r1a16 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a17 r1a16 r1a17 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a18 r1a17 r1a18 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a19 r1a18 r1a19 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a20 r1a19 r1a20 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a21 r1a20 r1a21 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a22 r1a21 r1a22 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a23 r1a22 r1a23 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a24 r1a23 r1a24 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a25 r1a24 r1a25 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a26 r1a25 r1a26 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a27 r1a26 r1a27 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a28 r1a27 r1a28 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a29 r1a28 r1a29 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a30 r1a29 r1a30 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a31 r1a30 r1a31 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a32 r1a31 r1a32 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a33 r1a32 r1a33 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a34 r1a33 r1a34 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a35 r1a34 r1a35 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a36 r1a35 r1a36 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a37 r1a36 r1a37 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a38 r1a37 r1a38 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a39 r1a38 r1a39 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a40 r1a39 r1a40 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a41 r1a40 r1a41 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a42 r1a41 r1a42 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a43 r1a42 r1a43 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a44 r1a43 r1a44 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a45 r1a44 r1a45 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a46 r1a45 r1a46 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a47 r1a46 r1a47 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a48 r1a47 r1a48 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a49 r1a48 r1a49 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a50 r1a49 r1a50 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1a51 r1a50 eb vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b01 r1t r1b01 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b02 r1b01 r1b02 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b03 r1b02 r1b03 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b04 r1b03 r1b04 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b05 r1b04 r1b05 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b06 r1b05 r1b06 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b07 r1b06 r1b07 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b08 r1b07 r1b08 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b09 r1b08 r1b09 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b10 r1b09 r1b10 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b11 r1b10 r1b11 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b12 r1b11 r1b12 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b13 r1b12 r1b13 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b14 r1b13 r1b14 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b15 r1b14 r1b15 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b16 r1b15 r1b16 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b17 r1b16 r1b17 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b18 r1b17 r1b18 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b19 r1b18 r1b19 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b20 r1b19 r1b20 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b21 r1b20 r1b21 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b22 r1b21 r1b22 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b23 r1b22 r1b23 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b24 r1b23 r1b24 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b25 r1b24 r1b25 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b26 r1b25 r1b26 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b27 r1b26 r1b27 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b28 r1b27 r1b28 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b29 r1b28 r1b29 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b30 r1b29 r1b30 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b31 r1b30 r1b31 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b32 r1b31 r1b32 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b33 r1b32 r1b33 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b34 r1b33 r1b34 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b35 r1b34 r1b35 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b36 r1b35 r1b36 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b37 r1b36 r1b37 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b38 r1b37 r1b38 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b39 r1b38 r1b39 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b40 r1b39 r1b40 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b41 r1b40 r1b41 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b42 r1b41 r1b42 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b43 r1b42 r1b43 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b44 r1b43 r1b44 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b45 r1b44 r1b45 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b46 r1b45 r1b46 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b47 r1b46 r1b47 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b48 r1b47 r1b48 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b49 r1b48 r1b49 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b50 r1b49 r1b50 vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xr1b51 r1b50 eb vss sky130_fd_pr__res_high_po w=1.41 l=3.5

cw_na na vss 10f
cw_nb nb vss 10f
cw_pcas pcas vss 20f
.ends tsm_ptat

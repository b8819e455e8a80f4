.subckt tsm_core ea eb base inp inn dp dn tail vss

* PNP ARRAY
* Q1 is the centre unit of the 3x3 array and Q8 the eight around it, so both share one centroid.
* W3p40L3p40 units: tnf1/tnf2 far smaller than the 0.68 um unit's, and 0.13x its Is mismatch.
xq1 vss base ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring, 16 units shorted
xqd01 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd02 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd03 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd04 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd05 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd06 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd07 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd08 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd09 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* INPUT PAIR
* Cross-coupled quad, each side two halves of 400/3, 2400 um2 a side: sigma(Vos) near 0.1 mV
* with the kit's 3.36 mV*um, since the offset reaches vout times 10 and does not trim out.
* W/L of 267 a side puts the pair deep in weak inversion at 0.5 uA, so its VGS leaves the
* tail sink 64 mV of saturation margin at ss, 125 C, 1.62 V with resistors low.
xm1a dp inp tail vss sky130_fd_pr__nfet_01v8 w=400 l=3 ad=116 as=116 pd=800.58 ps=800.58
xm2a dn inn tail vss sky130_fd_pr__nfet_01v8 w=400 l=3 ad=116 as=116 pd=800.58 ps=800.58
xm2b dn inn tail vss sky130_fd_pr__nfet_01v8 w=400 l=3 ad=116 as=116 pd=800.58 ps=800.58
xm1b dp inp tail vss sky130_fd_pr__nfet_01v8 w=400 l=3 ad=116 as=116 pd=800.58 ps=800.58

* row-end dummies
* One gate at both ends of both rows, each as wide as one of the drawn fingers.
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends tsm_core

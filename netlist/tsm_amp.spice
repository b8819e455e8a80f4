.subckt tsm_amp vdd vss nbias dp dn tail pgate

* TAIL
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, one bias unit

* LOAD
* lvt, since a pfet_01v8 load leaves the pair no headroom at ss -40 C and 1.62 V.
* 75/20 a side, 1500 um2. A larger load would cut its share of the offset, but its gate area on
* dn must be charged by the pair's 0.5 uA at start-up, which already takes some 10 us.
xml1 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58
xml2 dp dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58

* SECOND STAGE
* Short L keeps the dp node light. The load's current density is matched only roughly,
* which the first stage's gain makes negligible.
xm2 pgate dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 4 uA, gm2 sets the pole at pgate
xm2s pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA sink

* COMPENSATION
* pgate carries about 80 pF of source gate area, so the Miller capacitor is large (15.5 pF)
* and holds the crossover near 50 kHz. rz, about 140 kOhm, puts a left-half-plane zero below
* the pgate pole and buys back some 10 degrees.
xcc dp cz sky130_fd_pr__cap_mim_m3_1 w=88 l=88
xrz cz pgate vss sky130_fd_pr__res_high_po w=1.41 l=600

cw_dp dp vss 10f
cw_pgate pgate vss 40f
.ends tsm_amp

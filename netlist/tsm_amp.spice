.subckt tsm_amp vdd vss en nbias dp dn tail pgate

* TAIL
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, one bias unit

* LOAD
* lvt, since a pfet_01v8 load leaves the pair no headroom at ss -40 C and 1.62 V.
* 75/20 a side, 1500 um2. A larger load would cut its share of the offset, but its gate area on
* dn slows the start-up, whose clamp must pull dn to its running level.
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
* rz is drawn as eight straight units of 75 um, and each unit brings its own heads.
xcc dp cz sky130_fd_pr__cap_mim_m3_1 w=88 l=88
xrz1 cz rz1 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz4 rz3 rz4 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz5 rz4 rz5 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz6 rz5 rz6 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz7 rz6 rz7 vss sky130_fd_pr__res_high_po w=1.41 l=75
xrz8 rz7 pgate vss sky130_fd_pr__res_high_po w=1.41 l=75

* START-UP
* While the sources are dark, dark is high. It sinks 2.5 bias units from dn, which the load
* mirrors into dp, so the Miller integrator ramps pgate down while dp and dn stay near their
* running levels. The boost adds ten units to the second stage's sink, which keeps xm2 in
* control during the ramp. A 1/16 copy of the sources releases both once they carry 35 to 60 %
* of their running current, and pgate then holds where the ramp left it.
xcopy sense pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.67 l=20 ad=0.48 as=0.48 pd=3.92 ps=3.92 $ 1/16 of a source stack's W/L, so it carries only the threshold's 35 to 100 nA once running
xthreshold1 sense nbias threshold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, 1/14 of a unit, puts the release at 35 to 60 % of the core current
xthreshold2 threshold1 nbias threshold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xthreshold3 threshold2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinverterp dark sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvertern dark sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The clamp's switch sits next to dn, so that dn sees only an off switch once the core runs.
* The boost's switch sits below it instead, so that the boost fades over a few microseconds
* after release while its source node charges, which avoids a step on pgate.
xclamp dn dark clamp vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to keep its leakage into dn at 125 C near 10 pA
xclampsink clamp nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 units, a ramp the second stage can follow at ss -40 C
xboost pgate nbias boost vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten units, so that with xm2s's four it discharges pgate's 80 pF at the ramp that the clamp sets through 15.5 pF
xboostswitch boost dark vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
* nbias is parked at vss, so the tail, the sinks and the start-up draw nothing. dp and dn get equal
* switches, so that their leakage at 125 C cancels through the load mirror instead of adding an offset.
* The pair's source goes to vdd with its drains. ea and nb stay well above vss while off (0.2 to
* 0.3 V at 27 C, and they fall far more slowly at -40 C), so a source at vss would pass about 0.4 uA.
* sense is parked low, so the start-up sees dark sources and acts as soon as nbias returns.
xinverter en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1 $ a local en_b for the NMOS switches, since only en reaches this block
xparkgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns off the core and copy sources, and charges pgate's 80 pF within about 0.2 us
xparkp dp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, since dn carries the load's 25 pF and a slow park leaves dp and dn apart after a short pulse
xparkn dn en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xparkp
xparktail tail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the pair's common source
xparksense sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the inverter then holds dark high and draws nothing

* RIPPLE FILTER
* Above a few megahertz dp no longer follows vdd, so xm2's VSG carries most of the supply ripple, and
* its rectified current moves the core current through the loop. A capacitor to pgate, which follows
* vdd, makes dp follow too. One to vdd did as much for the ripple, but it must swing with dp's whole
* fall from its park at every wake-up, and the core then took 22.6 us instead of 16.7 us at ss_cold.
xfilter dp pgate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, which halved the shift of the output under 20 MHz ripple at ss_cold
.ends tsm_amp

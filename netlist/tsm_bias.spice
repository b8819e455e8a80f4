.subckt tsm_bias vdd vss en nbias pbias pcas en_b

* ENABLE
xinverter en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1

* BETA MULTIPLIER
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbias unit diode
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to xmp1, so both branches carry one unit
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit diode
xmn2a drain nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit devices set the 4:1 ratio in the same model bin as xmn1
xmn2b drain nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c drain nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d drain nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc pbias ncas drain vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode keeps the supply off xmn2a..d, so the unit current moves about 1 % from 1.62 to 1.98 V instead of 2.5 %

* DEGENERATION
xr1 degen r12 vss sky130_fd_pr__res_high_po w=0.69 l=43 $ four 43 um pieces, about 83 kohm, set 1 uA at 27 C
xr2 r12 r23 vss sky130_fd_pr__res_high_po w=0.69 l=43
xr3 r23 r34 vss sky130_fd_pr__res_high_po w=0.69 l=43
xr4 r34 vss vss sky130_fd_pr__res_high_po w=0.69 l=43

* CASCODE GATES
xmp4 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit
xmn4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode puts ncas about 0.2 V above nbias
xmp3 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=20 ad=0.32 as=0.32 pd=2.78 ps=2.78 $ VSG is the PTAT cascode's VSG plus about 0.3 V for the source stack, and tracks it over corners
xmn3 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit

* START-UP
xms5 pull0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up chain while en is low, since nbias is then parked low and would keep kick high
xms1a pull1 nbias pull0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt pull-up, 60 um long in three pieces: about 100 nA with nbias low at ss -40 C
xms1b pull2 nbias pull1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and 10 to 70 nA into xms2 once the reference runs
xms1c kick nbias pull2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a unit sink, holds kick low once the reference runs
xms3 pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injects from pbias into nbias while kick is high
xms4 pbias kick ncas vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts ncas too, since the cascode gets no current of its own until pbias has fallen

* POWER-DOWN
* Without xms5 and xms6, kick would rise as soon as nbias is parked and xms3 would fight the park
* switches with tens of microamps. Released together, they leave the start-up in its dark state.
xms6 kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds kick at vss while en is low
xparkn nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nbias to vss turns off every sink
xparkp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pbias to vdd turns off every pbias source
xparkc pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pcas to vdd turns off the cascodes
.ends tsm_bias

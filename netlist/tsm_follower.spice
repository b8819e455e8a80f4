.subckt tsm_follower vdd vss en_b nbias pbias vtap vfb vout
* nbias is not used here. The port keeps the bias interface the same for every block.

* TAIL
xm5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA, two and a half pbias units

* INPUT PAIR
* The pair's body is not tied to the tail, so that the tail's swing during a sampling kick
* reaches vtap only through the channel and overlap charge of xm2. The well sits on the well
* filter below and not on vdd, since a well on vdd couples supply ripple into the tail and d2.
xm1 d1 vfb tail well sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 160 um^2 gives 0.86 mV sigma of VT, and the short L keeps the channel charge that kicks vtap small
xm2 d2 vtap tail well sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matched to xm1

* MIRROR LOAD
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L keeps the load's VT mismatch near 0.3 mV at the input
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm3

* OUTPUT STAGE
xm6 vout d2 vss vss sky130_fd_pr__nfet_01v8 w=7.47 l=4 ad=2.17 as=2.17 pd=15.52 ps=15.52 $ W/L 5.6 times xm3 at 5.6 times the current, so d2 rests where d1 does
xm7 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 7 uA, 8 % more than the tail current times (1 + 2 pF / Cc), so xm6 stays on while the output slews

* COMPENSATION
xc1 d2 cz sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, for 1.8 to 3.3 MHz of loop bandwidth on the 2.5 uA tail and 2 V/us of slew
* xr1 is drawn as four straight units of 22.25 um, and each unit brings its own head.
xr1a cz rz1 vss sky130_fd_pr__res_high_po w=0.69 l=22.25 $ 42 kOhm puts the zero near the output pole with the 2 pF sample connected
xr1b rz1 rz2 vss sky130_fd_pr__res_high_po w=0.69 l=22.25
xr1c rz2 rz3 vss sky130_fd_pr__res_high_po w=0.69 l=22.25
xr1d rz3 vout vss sky130_fd_pr__res_high_po w=0.69 l=22.25

* POWER-DOWN
* pbias is parked at vdd, so the tail and xm7 are off. vtap gets no switch, since it is fed from
* up to 510 kOhm and a leak there is an error at the output.
xpulldown vout en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vout at vss for the ADC
xparkd2 d2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns off xm6, long to keep its leakage at 125 C an offset of microvolts
xparktail tail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the pair's common source, otherwise held by nothing but leakage

* WELL FILTER
xwellr vdd well vss sky130_fd_pr__res_high_po w=0.69 l=400 $ about 190 kOhm, a corner near 0.4 MHz with xwellc, and the well draws only leakage
xwellc well vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, several times the pair's junctions, so the tail and d2 barely move the well. 1 pF cost 3 degrees of loaded margin
.ends tsm_follower

.subckt tsm_follower vdd vss en_b nbias pbias vtap vfb vout
* nbias is not used here. The port keeps the bias interface the same for every block.

* TAIL
xm5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA, four pbias units

* INPUT PAIR
* The pair's body goes to vdd, not to the tail, so that the tail's swing during a sampling kick
* reaches vtap only through the channel and overlap charge of xm2.
xm1 d1 vfb tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 240 um^2 gives 0.7 mV sigma of VT, and the short L keeps the channel charge that kicks vtap small
xm2 d2 vtap tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to xm1

* MIRROR LOAD
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L keeps the load's VT mismatch near 0.25 mV at the input
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm3

* OUTPUT STAGE
xm6 vout d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L six times xm3 at six times the current, so d2 rests where d1 does
xm7 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 12 uA, more than the tail current times (1 + 2 pF / Cc), so xm6 stays on while the output slews

* COMPENSATION
xc1 d2 cz sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, for 2.3 to 4 MHz of loop bandwidth on the 4 uA tail
xr1 cz vout vss sky130_fd_pr__res_high_po w=0.69 l=70 $ 33 kOhm puts the zero near the output pole with the 2 pF sample connected

* POWER-DOWN
* pbias is parked at vdd, so the tail and xm7 are off. vtap gets no switch, since it is fed from
* up to 510 kOhm and a leak there is an error at the output.
xpulldown vout en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vout at vss for the ADC
xparkd2 d2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns off xm6, long to keep its leakage at 125 C an offset of microvolts
xparktail tail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the pair's common source, otherwise held by nothing but leakage

* WIRE LOADS
cw_d2 d2 vss 5f
cw_tail tail vss 5f
.ends tsm_follower

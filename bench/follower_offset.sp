* systematic offset of the output follower in unity gain, at the level that vout has at the corner's temperature
.include ../netlist/tsm_follower.spice

vsupply vdd 0 {vdd}

* pbias from one bias unit into the unit's diode, as tsm_bias gives it
ibias pbias 0 dc 1u
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Unity gain with vfb on vout, as the macro's pin joins them, and the ADC's 2 pF as a plain load.
* vtap sits where the trimmed output sits at this temperature, 1.8 mV/K times T: 419.7 mV at
* -40 C, 540.3 mV at 27 C and 716.7 mV at 125 C.
btap vtap 0 v = 1.8e-3 * (temper + 273.15)
cload vout 0 2p
xfollower vdd 0 0 nbias pbias vtap vout vout tsm_follower
vnbias nbias 0 dc 0

.control
set num_threads=1
save v(vtap) v(vout) i(vsupply)
op
let offset = (v(vout) - v(vtap)) * 1e6
let level = v(vtap)
let idd = -i(vsupply) * 1e6
echo "offset_uv = $&offset"
echo "vtap_v = $&level"
echo "idd_ua = $&idd"
.endc
.end

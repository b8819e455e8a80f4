* loop gain of the PTAT core loop by Tian's method, broken at the op-amp output
.include ../netlist/sietempmonitor.spice
.param probe_voltage=1

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

xbias vdd 0 vdd nbias pbias pcas en_b tsm_bias
xptat vdd 0 pbias pgate pcas ea nb eb base copy tsm_ptat
xcore ea eb base nb ea dp dn tail 0 tsm_core
xamp vdd 0 vdd nbias dp dn tail pgate_driver tsm_amp
xmirror vdd 0 copy high 0 0 0 0 vtap tsm_mirror

* probe between the op-amp output and the three sources' gates
vprobe pgate pgate_driver dc 0 ac {probe_voltage}
iprobe 0 pgate dc 0 ac {1 - probe_voltage}

.control
set num_threads=1
ac dec 20 1 100meg
let v_voltage = v(pgate)
let i_voltage = i(vprobe)
alterparam probe_voltage=0
reset
ac dec 20 1 100meg
let loop = -1 / (1 - 1 / (2 * (ac1.i_voltage * v(pgate) - ac1.v_voltage * i(vprobe)) + ac1.v_voltage + i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let phase_margin = 180 + phase_at_crossover
let dc_gain_db = loop_db[0]
let crossover_khz = crossover_hz / 1000
echo "phase_margin_deg = $&phase_margin"
echo "crossover_khz = $&crossover_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end

* sietempmonitor supply current against temperature at code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice

.save v(xdut.nb) v(xdut.eb) i(vunit) i(vsupply)

.control
set num_threads=1
dc temp -40 125 5

let i_core = 1e6 * (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
let idd = -1e6 * i(vsupply)
meas dc idd_cold_ua find idd at=-40
meas dc idd_27_ua find idd at=27
meas dc idd_hot_ua find idd at=125
meas dc idd_max_ua max idd
meas dc i_core_cold_ua find i_core at=-40
meas dc i_core_27_ua find i_core at=27
meas dc i_core_hot_ua find i_core at=125
.endc
.end

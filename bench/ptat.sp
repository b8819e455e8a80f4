* sietempmonitor output against temperature at code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include opamp_probes.spice

.save v(vout) v(xdut.nb) v(xdut.eb) i(vunit) i(vsupply)

.control
set num_threads=1
dc temp -40 125 5
.endc

.include opamp_margin.spice

.control
let i_core = (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
let idd = -i(vsupply)
wrdata ptat.dat v(vout) i_core idd opamp_margin
.endc
.end

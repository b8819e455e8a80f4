* sietempmonitor start-up on a supply ramp from 0 V
.include ../netlist/sietempmonitor.spice
.include fixture.spice

* the transient runs 250 us past the end of the ramp
.csparam ramp_s={ramp}

.save v(supply) v(vout) v(xdut.nb) v(xdut.eb) v(xdut.xbias.degen) i(vsupply) i(vunit)

.control
set num_threads=1

* live operating point at full supply, the final values the ramp must reach
op
let reference = v(xdut.xbias.degen)
let core = v(xdut.nb) - v(xdut.eb)
let i_core = core * (-i(vunit)) / r1_units
wrdata startup_op.dat v(vout) reference core i_core

alterparam ramped=1
reset
let stop = ramp_s + 250u
tran 0.1u $&stop 0 0.2u
let reference = v(xdut.xbias.degen)
let core = v(xdut.nb) - v(xdut.eb)
let idd = -i(vsupply)
wrdata startup.dat v(supply) v(vout) reference core idd
.endc
.end

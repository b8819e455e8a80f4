* sietempmonitor core loop released from pgate at vss and dp at vdd on a steady supply
.include ../netlist/sietempmonitor.spice
.include fixture.spice

.ic v(xdut.pgate)=0 v(xdut.dp)={vdd}
.save v(vout) v(xdut.nb) v(xdut.eb) v(xdut.pgate) v(xdut.dp)

.control
set num_threads=1

* live operating point, the final values the release must reach
op
let core = v(xdut.nb) - v(xdut.eb)
wrdata forced_op.dat v(vout) core

reset
tran 0.1u 400u 0 0.2u
let core = v(xdut.nb) - v(xdut.eb)
wrdata forced.dat v(vout) core v(xdut.pgate) v(xdut.dp)
.endc
.end

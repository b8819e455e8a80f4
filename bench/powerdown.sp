* sietempmonitor power-down and wake-up on a steady supply
.include ../netlist/sietempmonitor.spice
.include fixture.spice

* en low from 2 us to 40 us, and the run ends 150 us after en or the supply last rose
.param en_fall=2u width=38u
.csparam ramp_s={ramp}
.csparam ramped_s={ramped}
.csparam rise_s={en_fall + width}

.save v(supply) v(enable_gate) v(vout) v(xdut.nb) v(xdut.eb) v(xdut.xbias.degen) i(vsupply) i(vunit)

.control
set num_threads=1

* live operating point at full supply, the final values the transient must reach
op
let reference = v(xdut.xbias.degen)
let core = v(xdut.nb) - v(xdut.eb)
let i_core = core * (-i(vunit)) / r1_units
wrdata powerdown_op.dat v(vout) reference core i_core

let stop = rise_s + 150u
if ramped_s * ramp_s gt rise_s
  let stop = ramp_s + 150u
end
tran 0.1u $&stop 0 0.2u
let reference = v(xdut.xbias.degen)
let core = v(xdut.nb) - v(xdut.eb)
let idd = -i(vsupply)
wrdata powerdown.dat v(supply) v(enable_gate) v(vout) reference core idd
.endc
.end

* sietempmonitor sample through a 100 mV supply step in 100 ns and back, switch closed, code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include adc_closed.spice

* The supply steps towards the middle of the range and back, so that every corner sees a rise and a
* fall without leaving 1.62 to 1.98 V. At 1.8 V it falls first.
.param step_v={vdd < 1.79 ? 0.1 : -0.1}
.csparam supply_v={vdd}
.csparam stepped_v={vdd + step_v}

.save v(supply) v(held) v(sample) v(vdd)

.control
set num_threads=1
let start = supply_v
let stepped = stepped_v

* live operating points at both supplies, the values each edge must settle to
alter vsupply dc = $&stepped
op
wrdata step_op_stepped.dat v(held) v(sample)
alter vsupply dc = $&start
op
wrdata step_op_start.dat v(held) v(sample)

* STEP AND RETURN
alter @vsupply[pwl] = [ 0 $&start 5u $&start 5.1u $&stepped 45u $&stepped 45.1u $&start ]
tran 10n 85u 0 20n
wrdata step.dat v(supply) v(held) v(sample)
.endc
.end

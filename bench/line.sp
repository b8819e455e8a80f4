* sietempmonitor output against supply at code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include opamp_probes.spice

.save v(vout) v(xdut.nb) v(xdut.eb) i(vunit)

.control
set num_threads=1
dc vsupply 1.62 1.98 0.01
.endc

.include opamp_margin.spice

.control
let i_core = (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
meas dc vout_low find v(vout) at=1.62
meas dc vout_high find v(vout) at=1.98
meas dc i_core_low find i_core at=1.62
meas dc margin_low find opamp_margin at=1.62
meas dc margin_least min opamp_margin
let sensitivity = abs(vout_high - vout_low) / 0.36 * 1000
let i_core_ua = i_core_low * 1e6
let opamp_margin_mv = margin_least * 1000
let opamp_margin_low_mv = margin_low * 1000
echo "sensitivity_mv_per_v = $&sensitivity"
echo "i_core_ua = $&i_core_ua"
echo "opamp_margin_mv = $&opamp_margin_mv"
echo "opamp_margin_low_mv = $&opamp_margin_low_mv"
.endc
.end

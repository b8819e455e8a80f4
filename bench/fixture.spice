* macro on a supply with 10 Ohm of source impedance, en and trim pins driven through 1 kOhm
* The supply and the pins hold their DC values, and with ramped=1 rise together from 0 V in a transient.
* en follows the supply unless enable=0, except for one low pulse of the given width from en_fall.
* vripple adds nothing until a bench alters its sine, which then sits behind the 10 Ohm.
.param code=16 ramp=100u ramped=0 enable=1 en_fall=1 width=1 edge=10n
vsupply supply 0 dc {vdd} pwl(0 {vdd*(1 - ramped)} {ramp} {vdd})
vripple supply rippled dc 0 sin(0 0 1meg)
rsupply rippled vdd 10

.include trim_bits.spice
vtrim4 pin4 0 dc {vdd*bit4} pwl(0 {vdd*bit4*(1 - ramped)} {ramp} {vdd*bit4})
vtrim3 pin3 0 dc {vdd*bit3} pwl(0 {vdd*bit3*(1 - ramped)} {ramp} {vdd*bit3})
vtrim2 pin2 0 dc {vdd*bit2} pwl(0 {vdd*bit2*(1 - ramped)} {ramp} {vdd*bit2})
vtrim1 pin1 0 dc {vdd*bit1} pwl(0 {vdd*bit1*(1 - ramped)} {ramp} {vdd*bit1})
vtrim0 pin0 0 dc {vdd*bit0} pwl(0 {vdd*bit0*(1 - ramped)} {ramp} {vdd*bit0})
rtrim4 pin4 trim4 1k
rtrim3 pin3 trim3 1k
rtrim2 pin2 trim2 1k
rtrim1 pin1 trim1 1k
rtrim0 pin0 trim0 1k
venable enable_gate 0 dc {enable} pwl(0 {enable} {en_fall} {enable} {en_fall + edge} 0 {en_fall + width} 0 {en_fall + width + edge} {enable})
benable pinen 0 v = v(supply) * v(enable_gate)
renable pinen en 1k

xdut vdd 0 vout en trim4 trim3 trim2 trim1 trim0 sietempmonitor

* CORE CURRENT REFERENCE
.include core_current.spice

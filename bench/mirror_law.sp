* tsm_mirror's tap at every trim code against the trim law
.include ../netlist/tsm_mirror.spice

.param code=16
.include trim_bits.spice

* 2 uA into the string's top, as the copy source gives at 27 C
vsupply vdd 0 dc {vdd}
itop 0 tap31 dc 2u
vtrim4 trim4 0 dc {vdd*bit4}
vtrim3 trim3 0 dc {vdd*bit3}
vtrim2 trim2 0 dc {vdd*bit2}
vtrim1 trim1 0 dc {vdd*bit1}
vtrim0 trim0 0 dc {vdd*bit0}
xdut vdd 0 tap31 trim4 trim3 trim2 trim1 trim0 vtap tsm_mirror

.save v(vtap) v(tap31)

.control
set num_threads=1

* Readings start negative so that a code that never ran cannot pass as a reading.
let readings = vector(32)*0 - 1
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let readings[k] = v(vtap)
  let k = k + 1
end

let codes = vector(32)
let law = 1 + 0.004*(codes - 16)
let errors = abs(readings/readings[16] - law)/0.004
let worst = vecmax(errors)
let lowest = vecmin(readings)
let vtap_16 = readings[16]
if lowest > 0
  echo "code_error_steps = $&worst"
  echo "vtap_16_v = $&vtap_16"
else
  echo "no figure: a code gave no reading or a non-positive vtap"
end
.endc
.end

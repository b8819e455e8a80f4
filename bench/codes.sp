* sietempmonitor output at every trim code against the trim law
.include ../netlist/sietempmonitor.spice
.include fixture.spice

.save v(vout) v(xdut.nb) v(xdut.eb) i(vunit)
.save @m.xreplica_copy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* copy stack replicas
* tsm_ptat's devices are renumbered once it is extracted, so the copy's lowest device and its
* cascode each have a replica of the schematic's size, driven by ideal copies of their terminal
* voltages, and their Vdsat is read there.
ecopy_d copy_d 0 xdut.xptat.sc3 0 1
ecopy_g copy_g 0 xdut.pgate 0 1
ecopy_s copy_s 0 xdut.xptat.sc2 0 1
ecopy_b copy_b 0 vdd 0 1
xreplica_copy copy_d copy_g copy_s copy_b sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
ecascode_d cascode_d 0 xdut.copy 0 1
ecascode_g cascode_g 0 xdut.pcas 0 1
ecascode_s cascode_s 0 xdut.xptat.sc3 0 1
xreplica_cascode cascode_d cascode_g cascode_s copy_b sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1

* Readings start negative so that a code that never ran cannot pass as a reading.
let readings = vector(32)*0 - 1
let at16 = vector(2)*0 - 1
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let readings[k] = v(vout)
  if k = 16
    let at16[0] = (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
    * The upper two of the copy's stack sit in triode as parts of one long device, so only
    * its lowest device and the cascode are held to saturation.
    let margins = vector(2)
    let margins[0] = abs(@m.xreplica_copy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margins[1] = abs(@m.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let at16[1] = vecmin(margins)
  end
  let reading = readings[k]
  echo "code $&k vout $&reading"
  let k = k + 1
end

* STEP ERROR
let codes = vector(32)
let law = 1 + 0.004*(codes - 16)
let errors = abs(readings/readings[16] - law)/0.004
let worst = vecmax(errors)
let lowest = vecmin(readings)
let vout_16 = readings[16]
let i_core_ua = at16[0]*1e6
let mirror_margin_mv = at16[1]*1000
if lowest > 0
  echo "code_error_steps = $&worst"
  echo "vout_16_v = $&vout_16"
  echo "i_core_ua = $&i_core_ua"
  echo "mirror_margin_mv = $&mirror_margin_mv"
else
  echo "no figure: a code gave no reading or a non-positive vout"
end
.endc
.end

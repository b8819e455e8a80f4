* smallest |Vds| - |Vdsat| of the core op-amp's devices, after the analysis
.control
* The input pair sits in tsm_core, so its margin comes from node voltages. In weak inversion it
* is saturated once its Vds exceeds about 4 kT/q.
let pair_saturation = 4 * 8.617e-5 * v(kelvin)
let margin_pair_p = v(xdut.dp) - v(xdut.tail) - pair_saturation
let margin_pair_n = v(xdut.dn) - v(xdut.tail) - pair_saturation
let margin_tail = abs(@m.xreplica_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_tail.msky130_fd_pr__nfet_01v8[vdsat])
let margin_load = abs(@m.xreplica_load.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_load.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_stage2 = abs(@m.xreplica_stage2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_stage2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_sink2 = abs(@m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vdsat])

* elementwise minimum, as (a + b - |a - b|) / 2
let opamp_margin = margin_pair_p
let opamp_margin = (opamp_margin + margin_pair_n - abs(opamp_margin - margin_pair_n)) / 2
let opamp_margin = (opamp_margin + margin_tail - abs(opamp_margin - margin_tail)) / 2
let opamp_margin = (opamp_margin + margin_load - abs(opamp_margin - margin_load)) / 2
let opamp_margin = (opamp_margin + margin_stage2 - abs(opamp_margin - margin_stage2)) / 2
let opamp_margin = (opamp_margin + margin_sink2 - abs(opamp_margin - margin_sink2)) / 2
.endc

* core op-amp operating points, for opamp_margin.spice
* Drawn blocks are extracted with their devices renumbered, so no device of theirs can be probed.
* Each device held to saturation therefore has a replica of its schematic size here, driven by
* ideal copies of its four terminal voltages, and its Vdsat is read from the replica. The replicas
* draw their current from those copies alone, so the macro does not see them.
etail_d tail_d 0 xdut.tail 0 1
etail_g tail_g 0 xdut.nbias 0 1
xreplica_tail tail_d tail_g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

eload_d load_d 0 xdut.dp 0 1
eload_g load_g 0 xdut.dn 0 1
eload_s load_s 0 vdd 0 1
xreplica_load load_d load_g load_s load_s sky130_fd_pr__pfet_01v8_lvt w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58

estage2_d stage2_d 0 xdut.pgate 0 1
estage2_g stage2_g 0 xdut.dp 0 1
estage2_s stage2_s 0 vdd 0 1
xreplica_stage2 stage2_d stage2_g stage2_s stage2_s sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

esink2_d sink2_d 0 xdut.pgate 0 1
esink2_g sink2_g 0 xdut.nbias 0 1
xreplica_sink2 sink2_d sink2_g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.save @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_tail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xreplica_load.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_load.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_stage2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_stage2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_sink2.msky130_fd_pr__nfet_01v8[vdsat]
.save v(xdut.dp) v(xdut.dn) v(xdut.tail) v(kelvin)

* absolute temperature as a voltage, for sweeps over temperature and over supply alike
bkelvin kelvin 0 v=temper+273.15

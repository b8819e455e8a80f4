* core op-amp operating points, for opamp_margin.spice
* Only tsm_amp's devices are probed, since tsm_core's devices are renumbered once it is extracted.
.save @m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xamp.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xamp.xm2s.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xm2s.msky130_fd_pr__nfet_01v8[vdsat]
.save v(xdut.dp) v(xdut.dn) v(xdut.tail) v(kelvin)

* absolute temperature as a voltage, for sweeps over temperature and over supply alike
bkelvin kelvin 0 v=temper+273.15

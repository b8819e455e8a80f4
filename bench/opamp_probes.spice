* core op-amp operating points, for opamp_margin.spice
.save @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xamp.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xamp.xm2s.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xm2s.msky130_fd_pr__nfet_01v8[vdsat]

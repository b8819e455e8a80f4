* systematic input offset of the core op-amp, tsm_core's input pair on tsm_amp, at its running levels
.include ../netlist/tsm_core.spice

vsupply vdd 0 {vdd}
vinput inp 0 0.9

* nbias from one bias unit, as tsm_bias gives it
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Unity gain through a level shift, which holds pgate 0.9 V below vdd. The copy source then carries
* more than its running current at every corner, so the start-up stays released, while the inputs
* stay at 0.9 V, between the core's 0.74 V at 125 C and 0.95 V at -40 C.
vshift inn pgate dc {1.8 - vdd}

* the pnp field idles with every terminal at vss
xcore 0 0 0 inp inn dp dn tail_pair 0 tsm_core
vtail tail_pair tail dc 0
xamp vdd 0 vdd nbias dp dn tail pgate tsm_amp

.control
set num_threads=1
op
let offset = (v(inn) - v(inp)) * 1e6
let tail = i(vtail) * 1e6
let output = v(pgate)
echo "offset_uv = $&offset"
echo "tail_ua = $&tail"
echo "pgate_v = $&output"
.endc
.end

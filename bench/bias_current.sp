* reference current of tsm_bias alone, enabled, read through one nbias unit of the bench
.include ../netlist/tsm_bias.spice

vsupply vdd 0 {vdd}
xdut vdd 0 vdd nbias pbias pcas en_b tsm_bias

* a copy of xmn1, its drain held at 0.9 V
xcopy sink nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink sink 0 dc 0.9

.control
set num_threads=1
op
let current = -i(vsink) * 1e6
let gate = v(nbias)
let source = vdd - v(pbias)
let cascode = vdd - v(pcas)
echo "current_ua = $&current"
echo "nbias_v = $&gate"
echo "pbias_vsg = $&source"
echo "pcas_vsg = $&cascode"
.endc
.end

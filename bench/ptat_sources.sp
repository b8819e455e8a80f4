* currents of tsm_ptat's three source stacks against each other, at the core's bias
.include ../netlist/tsm_ptat.spice

* na, nb, copy and eb sit at one voltage near the core's na, so that the three stacks see the same
* drain and R1 carries nothing. pcas sits 1.04 V below vdd, as tsm_bias holds it at all three
* corners. The lift source is off.
vsupply vdd 0 dc {vdd}
vsg vdd pgate dc 0.7
vcas vdd pcas dc 1.04
vna na 0 dc 0.85
vnb nb 0 dc 0.85
vcopy copy 0 dc 0.85
veb eb 0 dc 0.85
xdut vdd 0 vdd pgate pcas na nb eb base copy tsm_ptat

.save i(vna) i(vnb) i(vcopy)

.control
set num_threads=1
* pgate where source b carries the core's 2 uA
dc vsg 0.2 1.4 0.01
meas dc vsg_v when i(vnb)=2e-6
alter vsg dc = $&vsg_v
op
let ib_ua = i(vnb) * 1e6
let a_error_pct = abs(i(vna) / i(vnb) - 1) * 100
let copy_error_pct = abs(i(vcopy) / i(vnb) - 1) * 100
let worst = a_error_pct
if copy_error_pct > a_error_pct
  let worst = copy_error_pct
end
echo "ib_ua = $&ib_ua"
echo "a_error_pct = $&a_error_pct"
echo "copy_error_pct = $&copy_error_pct"
echo "source_mismatch_pct = $&worst"
.endc
.end

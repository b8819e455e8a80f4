* delta-VBE of tsm_core's pnp pair at the core's 1:8 densities, over -40 to 125 C
.include ../netlist/tsm_core.spice

* 2 uA into Q1, and 2 uA into the eight Q8 units together, as the core sources run at 27 C.
* The input pair idles with every terminal at vss.
xdut ea eb 0 0 0 0 0 0 0 tsm_core
iq1 0 ea dc 2u
iq8 0 eb dc 2u

.save v(ea) v(eb)

.control
set num_threads=1
dc temp -40 125 5
let dvbe = v(ea) - v(eb)

* least-squares slope over the 34 points of the sweep above
let temperature = vector(34) * 5 - 40
let temperature_centred = temperature - mean(temperature)
let dvbe_centred = dvbe - mean(dvbe)
let slope = mean(temperature_centred * dvbe_centred) / mean(temperature_centred * temperature_centred) * 1e6
meas dc dvbe_27c_v find dvbe at=27
echo "dvbe_slope_uv_per_k = $&slope"
.endc
.end

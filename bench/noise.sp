* sietempmonitor output noise on the closed 2 pF sampling capacitor, code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include adc_closed.spice

.control
set num_threads=1
* ngspice runs no .noise under KLU, its default solver, so the sparse solver is selected.
option sparse

op
let i_core_ua = 1e6 * (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
let switch_on = v(sample) gt 0.5 * v(vdd)
echo "i_core_ua = $&i_core_ua"

if switch_on
  * NOISE ON THE SAMPLED VOLTAGE
  * The band runs from 1 Hz, below which the output's wander shows as drift between readings a
  * second apart, to 1 GHz, fifty times the pole of the switch and 2 pF near 20 MHz, so the
  * integral closes on the sampling network's own roll-off.
  alter vsupply acmag = 1
  noise v(held) vsupply dec 20 1 1g 1
  setplot noise2
  print all > noise_summary.txt

  let noise_uv_rms = 1e6 * onoise_total
  let noise_mk_rms = noise_uv_rms / 1.8
  let switch_uv_rms = 1e6 * sqrt(onoise_total.m.xadc.xmn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xadc.xmp.msky130_fd_pr__pfet_01v8^2)
  echo "noise_uv_rms = $&noise_uv_rms"
  echo "noise_mk_rms = $&noise_mk_rms"
  echo "switch_uv_rms = $&switch_uv_rms"

  * OUTPUT SPECTRUM, V/sqrt(Hz)
  setplot noise1
  wrdata noise_spectrum.dat onoise_spectrum
else
  echo "noise: the sampling switch is open"
end
.endc
.end

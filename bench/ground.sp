* sietempmonitor sample against the ADC's own ground while the macro's vss moves, switch closed, code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include adc_input.spice

* ADC SAMPLING INPUT
* The fixture keeps the macro's vss, and with it the substrate, on node 0. The ADC's ground is a node of
* its own driven 1 V ac below node 0, which moves the macro's vss up by 1 V against the ADC. The ADC's
* supply and switch drives are referred to the ADC's ground, and the sample is read against it.
vground 0 adc_vss dc 0
vadc adc_vdd adc_vss {vdd}
vsample sample_drive adc_vss dc {vdd}
rsample sample_drive sample 100
vdischarge discharge_drive adc_vss dc 0
rdischarge discharge_drive discharge 100
xadc adc_vdd adc_vss vout sample discharge held adc_input

.control
set num_threads=1
save v(vdd) v(vout) v(held) v(sample) v(adc_vss) v(adc_vdd) v(xdut.nb) v(xdut.eb) i(vunit)

op
let i_core_ua = 1e6 * (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
let switch_on = (v(sample) - v(adc_vss)) gt 0.5 * (v(adc_vdd) - v(adc_vss))
echo "i_core_ua = $&i_core_ua"

if switch_on
  * VSS ALONE
  * The supply source moves with the ADC's ground, so vdd is quiet against it and the macro sees the
  * ground ripple between its own pins as well.
  alter vground acmag = 1
  alter vsupply acmag = 1
  alter vsupply acphase = 180
  ac dec 20 100 100meg
  let gain_db = db(v(held) - v(adc_vss))
  meas ac ground_1khz_db find gain_db at=1k
  meas ac ground_1mhz_db find gain_db at=1meg
  meas ac ground_10mhz_db find gain_db at=10meg
  meas ac ground_largest_db max gain_db
  let largest = vecmax(gain_db)
  let k = 0
  while gain_db[k] lt largest
    let k = k + 1
  end
  let ground_largest_mhz = 1e-6 * real(frequency[k])
  echo "ground_largest_mhz = $&ground_largest_mhz"

  * VDD AND VSS TOGETHER
  * The supply source stays on node 0, so the whole macro moves against the ADC.
  alter vsupply acmag = 0
  ac dec 20 100 100meg
  let gain_db = db(v(held) - v(adc_vss))
  meas ac domain_1khz_db find gain_db at=1k
  meas ac domain_1mhz_db find gain_db at=1meg
  meas ac domain_10mhz_db find gain_db at=10meg
  meas ac domain_largest_db max gain_db
  let largest = vecmax(gain_db)
  let k = 0
  while gain_db[k] lt largest
    let k = k + 1
  end
  let domain_largest_mhz = 1e-6 * real(frequency[k])
  echo "domain_largest_mhz = $&domain_largest_mhz"
else
  echo "ground: the sampling switch is open"
end
.endc
.end

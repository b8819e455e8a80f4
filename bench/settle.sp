* sietempmonitor output settling after the discharged 2 pF sampling load is connected
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include adc_input.spice

* ADC SAMPLING INPUT
* The ADC has its own supply so that its inverters stay out of the macro's supply current.
* Discharge opens at 9.9 us and the switch closes at 10 us, so the two never conduct together.
vadc adc_vdd 0 {vdd}
vdischarge discharge_drive 0 pwl(0 {vdd} 9.9u {vdd} 9.902u 0)
rdischarge discharge_drive discharge 100
vsample sample_drive 0 pwl(0 0 10u 0 10.002u {vdd})
rsample sample_drive sample 100
xadc adc_vdd 0 vout sample discharge held adc_input

.control
set num_threads=1
save v(vout) v(held) v(sample) v(vdd) i(vsupply)
tran 1n 11.5u 9u 5n
linearize v(vout) v(held) v(sample) v(vdd) i(vsupply)
wrdata settle.dat v(vout) v(held) v(sample)

* connection time from the sample pin's own edge
let threshold = 0.5 * mean(v(vdd))
let count = length(time)
let k = 0
let connect = -1
while k lt count
  if v(sample)[k] gt threshold
    let connect = k
    break
  end
  let k = k + 1
end

* reference 10 ns before, sample 1 us after
if connect gt 20
  let t_connect = time[connect]
  let k = connect
  let after = -1
  while k lt count
    if time[k] ge t_connect + 1u
      let after = k
      break
    end
    let k = k + 1
  end
  if after gt 0
    let before = connect - 10
    let reference = v(vout)[before]
    let error_mv = 1000 * abs(v(held)[after] - reference)
    let idd_ua = -1e6 * mean(i(vsupply)[0,before])
    let vout_v = reference
    echo "error_mv = $&error_mv"
    echo "idd_ua = $&idd_ua"
    echo "vout_v = $&vout_v"
  else
    echo "settle: the run ends before 1 us after connection"
  end
else
  echo "settle: no sampling edge found"
end
.endc
.end

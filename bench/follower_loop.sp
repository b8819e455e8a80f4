* loop gain of the output follower by Tian's method, broken between vout and vfb, sampling load connected and open
.include ../netlist/sietempmonitor.spice
.include adc_input.spice

vsupply vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias pcas en_b tsm_bias

* TOP-LEVEL STRAPS
* The drawn top cell's own capacitance on these nets, its extraction less the blocks' (layout/README.md).
cw_nbias nbias 0 36f
cw_pbias pbias 0 80f

* TAP SEEN THROUGH THE STRING AND THE MUX
* The source is set to the macro's own vtap below before any loop gain is taken.
vtapsource tapsource 0 0.54
rtap tapsource vtap 270k
cw_vtap vtap 0 16f

* WHOLE MACRO FOR VTAP
* A second copy on its own supply, at this corner and code, gives the tap voltage.
.param code=16
.include trim_bits.spice
vmacro macro_vdd 0 {vdd}
vmacro4 macro_trim4 0 {vdd*bit4}
vmacro3 macro_trim3 0 {vdd*bit3}
vmacro2 macro_trim2 0 {vdd*bit2}
vmacro1 macro_trim1 0 {vdd*bit1}
vmacro0 macro_trim0 0 {vdd*bit0}
xmacro macro_vdd 0 macro_vout macro_vdd macro_trim4 macro_trim3 macro_trim2 macro_trim1 macro_trim0 sietempmonitor

xfollower vdd 0 en_b nbias pbias vtap vfb vout tsm_follower

* PROBE
* vfb minus vout is the probe voltage, and the probe current is injected into vout.
vprobe vfb vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

* ADC SAMPLING INPUT
vadc adc_vdd 0 {vdd}
vsample sample_drive 0 dc 0
rsample sample_drive sample 100
vdischarge discharge_drive 0 dc 0
rdischarge discharge_drive discharge 100
xadc adc_vdd 0 vout sample discharge held adc_input

.control
set num_threads=1
save v(vdd) v(vout) v(vfb) v(sample) v(held) i(vprobe) i(vsupply) v(xmacro.vtap) v(macro_vout)
op
let supply = v(vdd)
let vtap_v = v(xmacro.vtap)
echo "vtap_v = $&vtap_v"
alter vtapsource dc = $&vtap_v
* bias block and follower together, so that a dead reference shows
let idd_ua = -1e6 * i(vsupply)
echo "idd_ua = $&idd_ua"
set supply = "$&supply"

foreach loaded 0 1
  set load = open
  if $loaded = 1
    set load = loaded
    alter vsample dc = $supply
  end

  * the switch must conduct in the loaded case and be open otherwise
  op
  let switch_right = 0
  let switch_threshold = 0.5 * v(vdd)
  let switch_on = v(sample) gt switch_threshold
  if switch_on = $loaded
    let switch_right = 1
  end
  if switch_right = 0
    echo "follower_loop: the sampling switch is in the wrong state with the load $load"
    continue
  end

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  let voltage_ratio = -v(vout) / v(vfb)
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let current_ratio = -(i(vprobe) + 1) / i(vprobe)
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let magnitude = abs(loop)
  let phase = 180 / pi * cph(loop)

  * first unity crossing, interpolated on log frequency
  let found = 0
  if real(loop[0]) gt 0
    let k = 0
    while k lt length(magnitude) - 1
      if magnitude[k] ge 1
        if magnitude[k+1] lt 1
          let x = ln(magnitude[k]) / (ln(magnitude[k]) - ln(magnitude[k+1]))
          let ugf_mhz = real(frequency[k] * exp(x * ln(real(frequency[k+1] / frequency[k])))) / 1e6
          let margin = 180 + phase[k] + x * (phase[k+1] - phase[k])
          let found = 1
          break
        end
      end
      let k = k + 1
    end
  end

  if found gt 0
    echo "phase_margin_{$load}_deg = $&margin"
    echo "ugf_{$load}_mhz = $&ugf_mhz"
    set margin_{$load} = "$&margin"
  else
    echo "follower_loop: no unity-gain crossing of a negative-feedback loop with the load $load"
  end
end

* worse of the two, only when both were found
if $?margin_open
  if $?margin_loaded
    let worse = $margin_open
    if $margin_loaded lt $margin_open
      let worse = $margin_loaded
    end
    echo "phase_margin_deg = $&worse"
  end
end
.endc
.end

* ADC sampling input with the switch held closed, on the ADC's own quiet supply, so supply ripple
* and steps reach the sample only through the macro.
.include adc_input.spice
vadc adc_vdd 0 {vdd}
vsample sample_drive 0 dc {vdd}
rsample sample_drive sample 100
vdischarge discharge_drive 0 dc 0
rdischarge discharge_drive discharge 100
xadc adc_vdd 0 vout sample discharge held adc_input

.subckt adc_input vdd vss vin sample discharge vcap

* GATE DRIVE
xinv1 sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1
xinv2 sample_b vss vss vdd vdd sample_n sky130_fd_sc_hd__inv_1
xinv3 discharge vss vss vdd vdd discharge_b sky130_fd_sc_hd__inv_1
xinv4 discharge_b vss vss vdd vdd discharge_n sky130_fd_sc_hd__inv_1

* SAMPLING SWITCH
xmn vin sample_n vcap vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 3.5 kOhm at 0.54 V, 7 ns with the cap
xmp vin sample_b vcap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts only above mid-rail

* SAMPLING CAPACITOR
xcs vcap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF at 2 fF/um^2

* DISCHARGE SWITCH
xmd vcap discharge_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 2 pF in well under 100 ns

.ends

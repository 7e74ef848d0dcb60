* calibration front end: phase mux, samplers A and B, counter gate and counter
.subckt calfe ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sel2 sel1 sel0 swap window clr
+ hda hdb beat_a beat_b q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ovf vdd vss

x_mux ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 sel2 sel1 sel0 swap cka ckb vdd vss phmux
x_sampler_a cka hda beat_a vdd vss sampler
x_sampler_b ckb hdb beat_b vdd vss sampler

x_gate ph0 window count_ck vdd vss gate
x_counter count_ck clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ovf vdd vss counter

cw_cka cka 0 {0.15f*wire*cfac}
cw_ckb ckb 0 {0.15f*wire*cfac}
cw_count_ck count_ck 0 {0.15f*wire*cfac}
.ends calfe

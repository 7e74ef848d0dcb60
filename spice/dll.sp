* delay-locked loop with its clock distribution
.subckt dll ref vpre pre pd_en gate_en band1 band0
+ d1_4 d1_3 d1_2 d1_1 d1_0  d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_4 d3_3 d3_2 d3_1 d3_0  d4_4 d4_3 d4_2 d4_1 d4_0
+ d5_4 d5_3 d5_2 d5_1 d5_0  d6_4 d6_3 d6_2 d6_1 d6_0
+ d7_4 d7_3 d7_2 d7_1 d7_0  d8_4 d8_3 d8_2 d8_1 d8_0
+ vctrl lock late order1 order0
+ tap1_1 tap1_2 tap1_3 tap1_4  tap2_1 tap2_2 tap2_3 tap2_4
+ tap3_1 tap3_2 tap3_3 tap3_4  tap4_1 tap4_2 tap4_3 tap4_4
+ tap5_1 tap5_2 tap5_3 tap5_4  tap6_1 tap6_2 tap6_3 tap6_4
+ tap7_1 tap7_2 tap7_3 tap7_4  tap8_1 tap8_2 tap8_3 tap8_4
+ vdd vss

* line
xrefbuf ref ph0 nb pb band1 band0 vdd vss refbuf
xline ph0 l1 l2 l3 l4 l5 l6 l7 l8 nb pb band1 band0
+ d1_4 d1_3 d1_2 d1_1 d1_0  d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_4 d3_3 d3_2 d3_1 d3_0  d4_4 d4_3 d4_2 d4_1 d4_0
+ d5_4 d5_3 d5_2 d5_1 d5_0  d6_4 d6_3 d6_2 d6_1 d6_0
+ d7_4 d7_3 d7_2 d7_1 d7_0  d8_4 d8_3 d8_2 d8_1 d8_0
+ vdd vss line
xrbias vctrl nb pb vdd vss rbias

* loop
xpd ph0 l8 pd_en up upb dn dnb vdd vss pd
xcp up upb dn dnb pre vpre vctrl pb vdd vss cp

* lockdet reads the line's own stage 3 and 5 outputs, which are inverted, not the taps
xlockdet ph0 l3 l5 l8 nb pb lock late order1 order0 vdd vss lockdet

* gates and spines
xgate1 l1 gate_en g1 vdd vss gate
xgate2 l2 gate_en g2 vdd vss gate
xgate3 l3 gate_en g3 vdd vss gate
xgate4 l4 gate_en g4 vdd vss gate
xgate5 l5 gate_en g5 vdd vss gate
xgate6 l6 gate_en g6 vdd vss gate
xgate7 l7 gate_en g7 vdd vss gate
xgate8 l8 gate_en g8 vdd vss gate
xspine1 g1 tap1_1 tap1_2 tap1_3 tap1_4 vdd vss spine_inv
xspine2 g2 tap2_1 tap2_2 tap2_3 tap2_4 vdd vss spine
xspine3 g3 tap3_1 tap3_2 tap3_3 tap3_4 vdd vss spine_inv
xspine4 g4 tap4_1 tap4_2 tap4_3 tap4_4 vdd vss spine
xspine5 g5 tap5_1 tap5_2 tap5_3 tap5_4 vdd vss spine_inv
xspine6 g6 tap6_1 tap6_2 tap6_3 tap6_4 vdd vss spine
xspine7 g7 tap7_1 tap7_2 tap7_3 tap7_4 vdd vss spine_inv
xspine8 g8 tap8_1 tap8_2 tap8_3 tap8_4 vdd vss spine

* wire loads
cw_ph0 ph0 0 {0.15f*wire*cfac}
cw_l1 l1 0 {0.15f*wire*cfac}
cw_l2 l2 0 {0.15f*wire*cfac}
cw_l3 l3 0 {0.15f*wire*cfac}
cw_l4 l4 0 {0.15f*wire*cfac}
cw_l5 l5 0 {0.15f*wire*cfac}
cw_l6 l6 0 {0.15f*wire*cfac}
cw_l7 l7 0 {0.15f*wire*cfac}
cw_l8 l8 0 {0.15f*wire*cfac}
cw_nb nb 0 {0.15f*wire*cfac}
cw_pb pb 0 {0.15f*wire*cfac}
cw_up up 0 {0.15f*wire*cfac}
cw_upb upb 0 {0.15f*wire*cfac}
cw_dn dn 0 {0.15f*wire*cfac}
cw_dnb dnb 0 {0.15f*wire*cfac}
cw_g1 g1 0 {0.15f*wire*cfac}
cw_g2 g2 0 {0.15f*wire*cfac}
cw_g3 g3 0 {0.15f*wire*cfac}
cw_g4 g4 0 {0.15f*wire*cfac}
cw_g5 g5 0 {0.15f*wire*cfac}
cw_g6 g6 0 {0.15f*wire*cfac}
cw_g7 g7 0 {0.15f*wire*cfac}
cw_g8 g8 0 {0.15f*wire*cfac}
.ends dll

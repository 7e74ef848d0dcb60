* eight-stage delay line
*
* Outside the line, every tap carries one output gate input (INVx1-sized, 3+3 fins).
* l3 and l5 also carry one lockdet input each, a 1+1-fin inverter like refbuf's first
* stage. l8 carries two such lockdet inputs and the pd's fb input, a 2+2-fin inverter
* that counts here as two of them. The dummy refbufs below bring every tap to four of
* these small inputs, and the dummy stage gives l8 a stage input, so the spacing
* stays even. Any other load on a tap needs a matching dummy here.
.subckt line in l1 l2 l3 l4 l5 l6 l7 l8 nb pb band1 band0
+ d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_4 d3_3 d3_2 d3_1 d3_0 d4_4 d4_3 d4_2 d4_1 d4_0
+ d5_4 d5_3 d5_2 d5_1 d5_0 d6_4 d6_3 d6_2 d6_1 d6_0
+ d7_4 d7_3 d7_2 d7_1 d7_0 d8_4 d8_3 d8_2 d8_1 d8_0
+ vdd vss

* stage 1
xs1 in l1 nb pb band1 band0 q1_4 q1_3 q1_2 q1_1 q1_0 vdd vss stage
xt1 l1 d1_4 d1_3 d1_2 d1_1 d1_0
+ q1_4 q1_3 q1_2 q1_1 q1_0 qb1_4 qb1_3 qb1_2 qb1_1 qb1_0 vdd vss trimsync

* stage 2
xs2 l1 l2 nb pb band1 band0 q2_4 q2_3 q2_2 q2_1 q2_0 vdd vss stage
xt2 l2 d2_4 d2_3 d2_2 d2_1 d2_0
+ q2_4 q2_3 q2_2 q2_1 q2_0 qb2_4 qb2_3 qb2_2 qb2_1 qb2_0 vdd vss trimsync

* stage 3
xs3 l2 l3 nb pb band1 band0 q3_4 q3_3 q3_2 q3_1 q3_0 vdd vss stage
xt3 l3 d3_4 d3_3 d3_2 d3_1 d3_0
+ q3_4 q3_3 q3_2 q3_1 q3_0 qb3_4 qb3_3 qb3_2 qb3_1 qb3_0 vdd vss trimsync

* stage 4
xs4 l3 l4 nb pb band1 band0 q4_4 q4_3 q4_2 q4_1 q4_0 vdd vss stage
xt4 l4 d4_4 d4_3 d4_2 d4_1 d4_0
+ q4_4 q4_3 q4_2 q4_1 q4_0 qb4_4 qb4_3 qb4_2 qb4_1 qb4_0 vdd vss trimsync

* stage 5
xs5 l4 l5 nb pb band1 band0 q5_4 q5_3 q5_2 q5_1 q5_0 vdd vss stage
xt5 l5 d5_4 d5_3 d5_2 d5_1 d5_0
+ q5_4 q5_3 q5_2 q5_1 q5_0 qb5_4 qb5_3 qb5_2 qb5_1 qb5_0 vdd vss trimsync

* stage 6
xs6 l5 l6 nb pb band1 band0 q6_4 q6_3 q6_2 q6_1 q6_0 vdd vss stage
xt6 l6 d6_4 d6_3 d6_2 d6_1 d6_0
+ q6_4 q6_3 q6_2 q6_1 q6_0 qb6_4 qb6_3 qb6_2 qb6_1 qb6_0 vdd vss trimsync

* stage 7
xs7 l6 l7 nb pb band1 band0 q7_4 q7_3 q7_2 q7_1 q7_0 vdd vss stage
xt7 l7 d7_4 d7_3 d7_2 d7_1 d7_0
+ q7_4 q7_3 q7_2 q7_1 q7_0 qb7_4 qb7_3 qb7_2 qb7_1 qb7_0 vdd vss trimsync

* stage 8
xs8 l7 l8 nb pb band1 band0 q8_4 q8_3 q8_2 q8_1 q8_0 vdd vss stage
xt8 l8 d8_4 d8_3 d8_2 d8_1 d8_0
+ q8_4 q8_3 q8_2 q8_1 q8_0 qb8_4 qb8_3 qb8_2 qb8_1 qb8_0 vdd vss trimsync

* dummy stage after l8
xs9 l8 l9 nb pb band1 band0 vdd vss vss vss vss vdd vss stage
xd9 l9 dn9 vdd vss refbuf

* dummy lockdet and pd inputs
xd1a l1 dn1a vdd vss refbuf
xd1b l1 dn1b vdd vss refbuf
xd1c l1 dn1c vdd vss refbuf
xd1d l1 dn1d vdd vss refbuf
xd2a l2 dn2a vdd vss refbuf
xd2b l2 dn2b vdd vss refbuf
xd2c l2 dn2c vdd vss refbuf
xd2d l2 dn2d vdd vss refbuf
xd3a l3 dn3a vdd vss refbuf
xd3b l3 dn3b vdd vss refbuf
xd3c l3 dn3c vdd vss refbuf
xd4a l4 dn4a vdd vss refbuf
xd4b l4 dn4b vdd vss refbuf
xd4c l4 dn4c vdd vss refbuf
xd4d l4 dn4d vdd vss refbuf
xd5a l5 dn5a vdd vss refbuf
xd5b l5 dn5b vdd vss refbuf
xd5c l5 dn5c vdd vss refbuf
xd6a l6 dn6a vdd vss refbuf
xd6b l6 dn6b vdd vss refbuf
xd6c l6 dn6c vdd vss refbuf
xd6d l6 dn6d vdd vss refbuf
xd7a l7 dn7a vdd vss refbuf
xd7b l7 dn7b vdd vss refbuf
xd7c l7 dn7c vdd vss refbuf
xd7d l7 dn7d vdd vss refbuf

* wire loads
cw_l9 l9 0 {0.15f*wire*cfac}
cw_dn9 dn9 0 {0.15f*wire*cfac}
cw_dn1a dn1a 0 {0.15f*wire*cfac}
cw_dn1b dn1b 0 {0.15f*wire*cfac}
cw_dn1c dn1c 0 {0.15f*wire*cfac}
cw_dn1d dn1d 0 {0.15f*wire*cfac}
cw_dn2a dn2a 0 {0.15f*wire*cfac}
cw_dn2b dn2b 0 {0.15f*wire*cfac}
cw_dn2c dn2c 0 {0.15f*wire*cfac}
cw_dn2d dn2d 0 {0.15f*wire*cfac}
cw_dn3a dn3a 0 {0.15f*wire*cfac}
cw_dn3b dn3b 0 {0.15f*wire*cfac}
cw_dn3c dn3c 0 {0.15f*wire*cfac}
cw_dn4a dn4a 0 {0.15f*wire*cfac}
cw_dn4b dn4b 0 {0.15f*wire*cfac}
cw_dn4c dn4c 0 {0.15f*wire*cfac}
cw_dn4d dn4d 0 {0.15f*wire*cfac}
cw_dn5a dn5a 0 {0.15f*wire*cfac}
cw_dn5b dn5b 0 {0.15f*wire*cfac}
cw_dn5c dn5c 0 {0.15f*wire*cfac}
cw_dn6a dn6a 0 {0.15f*wire*cfac}
cw_dn6b dn6b 0 {0.15f*wire*cfac}
cw_dn6c dn6c 0 {0.15f*wire*cfac}
cw_dn6d dn6d 0 {0.15f*wire*cfac}
cw_dn7a dn7a 0 {0.15f*wire*cfac}
cw_dn7b dn7b 0 {0.15f*wire*cfac}
cw_dn7c dn7c 0 {0.15f*wire*cfac}
cw_dn7d dn7d 0 {0.15f*wire*cfac}
.ends line

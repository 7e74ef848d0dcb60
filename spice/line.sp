* eight-stage delay line
*
* Outside the line, every tap carries one output gate. l3 and l5 also carry one lockdet
* input each (1+1 fins), and l8 two lockdet inputs and the pd's fb input (2+2 fins,
* counted as two). The 1+1-fin inverters below bring every tap to four small
* inputs, and the dummy stages give l8 a stage input loaded like the others, so the
* taps stay evenly loaded.
* The dummies are drawn as devices the size of INVxp33, because the kit cell brings
* its extracted parasitics along and tripled the line bench's run time.
* ph0 gets the same from dll and calfe (pd ref, two lockdet inputs, the counter gate).
* Any other load on a tap needs a matching dummy here.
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

* dummy stages after l8
* In lock l9 lines up with l1, so stage 9 would kick nb and pb in stage 1's time
* slot. Stages 9 and 10 take the bias through an RC of their own instead, with the
* caps returned as in refbuf.
r_nb9 nb nb9 {2k*rfac}
c_nb9 nb9 vdd {20f*cfac}
r_pb9 pb pb9 {2k*rfac}
c_pb9 pb9 vss {20f*cfac}
xs9 l8 l9 nb9 pb9 band1 band0 vdd vss vss vss vss vdd vss stage

* l9 is loaded like a tap, so that stage 9 loads l8 as every stage loads its input.
* With only a small inverter on l9, stage 9 switched early and its switches' Miller
* charge made spacing 8 about 0.5 ps long (tt, 4 GHz lock point).
xs10 l9 l10 nb9 pb9 band1 band0 vdd vss vss vss vss vdd vss stage
n_d9p dn9 l9 vdd vdd pmos_rvt l=20n nfin=18   $ the output gate, the trim latch clock and four small inputs
n_d9n dn9 l9 vss vss nmos_rvt l=20n nfin=18
n_d10p dn10 l10 vdd vdd pmos_rvt l=20n nfin=1
n_d10n dn10 l10 vss vss nmos_rvt l=20n nfin=1

* dummy lockdet and pd inputs
n_d1ap dn1a l1 vdd vdd pmos_rvt l=20n nfin=1
n_d1an dn1a l1 vss vss nmos_rvt l=20n nfin=1
n_d1bp dn1b l1 vdd vdd pmos_rvt l=20n nfin=1
n_d1bn dn1b l1 vss vss nmos_rvt l=20n nfin=1
n_d1cp dn1c l1 vdd vdd pmos_rvt l=20n nfin=1
n_d1cn dn1c l1 vss vss nmos_rvt l=20n nfin=1
n_d1dp dn1d l1 vdd vdd pmos_rvt l=20n nfin=1
n_d1dn dn1d l1 vss vss nmos_rvt l=20n nfin=1
n_d2ap dn2a l2 vdd vdd pmos_rvt l=20n nfin=1
n_d2an dn2a l2 vss vss nmos_rvt l=20n nfin=1
n_d2bp dn2b l2 vdd vdd pmos_rvt l=20n nfin=1
n_d2bn dn2b l2 vss vss nmos_rvt l=20n nfin=1
n_d2cp dn2c l2 vdd vdd pmos_rvt l=20n nfin=1
n_d2cn dn2c l2 vss vss nmos_rvt l=20n nfin=1
n_d2dp dn2d l2 vdd vdd pmos_rvt l=20n nfin=1
n_d2dn dn2d l2 vss vss nmos_rvt l=20n nfin=1
n_d3ap dn3a l3 vdd vdd pmos_rvt l=20n nfin=1
n_d3an dn3a l3 vss vss nmos_rvt l=20n nfin=1
n_d3bp dn3b l3 vdd vdd pmos_rvt l=20n nfin=1
n_d3bn dn3b l3 vss vss nmos_rvt l=20n nfin=1
n_d3cp dn3c l3 vdd vdd pmos_rvt l=20n nfin=1
n_d3cn dn3c l3 vss vss nmos_rvt l=20n nfin=1
n_d4ap dn4a l4 vdd vdd pmos_rvt l=20n nfin=1
n_d4an dn4a l4 vss vss nmos_rvt l=20n nfin=1
n_d4bp dn4b l4 vdd vdd pmos_rvt l=20n nfin=1
n_d4bn dn4b l4 vss vss nmos_rvt l=20n nfin=1
n_d4cp dn4c l4 vdd vdd pmos_rvt l=20n nfin=1
n_d4cn dn4c l4 vss vss nmos_rvt l=20n nfin=1
n_d4dp dn4d l4 vdd vdd pmos_rvt l=20n nfin=1
n_d4dn dn4d l4 vss vss nmos_rvt l=20n nfin=1
n_d5ap dn5a l5 vdd vdd pmos_rvt l=20n nfin=1
n_d5an dn5a l5 vss vss nmos_rvt l=20n nfin=1
n_d5bp dn5b l5 vdd vdd pmos_rvt l=20n nfin=1
n_d5bn dn5b l5 vss vss nmos_rvt l=20n nfin=1
n_d5cp dn5c l5 vdd vdd pmos_rvt l=20n nfin=1
n_d5cn dn5c l5 vss vss nmos_rvt l=20n nfin=1
n_d6ap dn6a l6 vdd vdd pmos_rvt l=20n nfin=1
n_d6an dn6a l6 vss vss nmos_rvt l=20n nfin=1
n_d6bp dn6b l6 vdd vdd pmos_rvt l=20n nfin=1
n_d6bn dn6b l6 vss vss nmos_rvt l=20n nfin=1
n_d6cp dn6c l6 vdd vdd pmos_rvt l=20n nfin=1
n_d6cn dn6c l6 vss vss nmos_rvt l=20n nfin=1
n_d6dp dn6d l6 vdd vdd pmos_rvt l=20n nfin=1
n_d6dn dn6d l6 vss vss nmos_rvt l=20n nfin=1
n_d7ap dn7a l7 vdd vdd pmos_rvt l=20n nfin=1
n_d7an dn7a l7 vss vss nmos_rvt l=20n nfin=1
n_d7bp dn7b l7 vdd vdd pmos_rvt l=20n nfin=1
n_d7bn dn7b l7 vss vss nmos_rvt l=20n nfin=1
n_d7cp dn7c l7 vdd vdd pmos_rvt l=20n nfin=1
n_d7cn dn7c l7 vss vss nmos_rvt l=20n nfin=1
n_d7dp dn7d l7 vdd vdd pmos_rvt l=20n nfin=1
n_d7dn dn7d l7 vss vss nmos_rvt l=20n nfin=1

* wire loads
cw_l9 l9 0 {0.15f*wire*cfac}
cw_nb9 nb9 0 {0.15f*wire*cfac}
cw_pb9 pb9 0 {0.15f*wire*cfac}
cw_dn9 dn9 0 {0.15f*wire*cfac}
cw_l10 l10 0 {0.15f*wire*cfac}
cw_dn10 dn10 0 {0.15f*wire*cfac}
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

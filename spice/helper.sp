* helper ring oscillator
.subckt helper band3 band2 band1 band0 ibias en out vdd vss

* band complements
n_i3p b3n band3 vdd vdd pmos_rvt l=20n nfin=1
n_i3n b3n band3 vss vss nmos_rvt l=20n nfin=1
n_i2p b2n band2 vdd vdd pmos_rvt l=20n nfin=1
n_i2n b2n band2 vss vss nmos_rvt l=20n nfin=1
n_i1p b1n band1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n b1n band1 vss vss nmos_rvt l=20n nfin=1
n_i0p b0n band0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n b0n band0 vss vss nmos_rvt l=20n nfin=1

* input mirror and band current legs
* A set band bit adds its leg and removes its load capacitor, so band 15 is
* the fastest. The slow bands run on less current as well as more load, which
* keeps the band steps near equal in ppm from end to end.
n_d0 ibias ibias vss vss nmos_rvt l=40n nfin=120     $ 120 fins so that the band0 leg is four fins
n_lf pb ibias vss vss nmos_rvt l=40n nfin=60     $ band 0 runs on half of band 15's current
n_l3 x3 ibias vss vss nmos_rvt l=40n nfin=32
n_s3 pb band3 x3 vss nmos_rvt l=20n nfin=32
n_l2 x2 ibias vss vss nmos_rvt l=40n nfin=16
n_s2 pb band2 x2 vss nmos_rvt l=20n nfin=16
n_l1 x1 ibias vss vss nmos_rvt l=40n nfin=8
n_s1 pb band1 x1 vss nmos_rvt l=20n nfin=8
n_l0 x0 ibias vss vss nmos_rvt l=40n nfin=4
n_s0 pb band0 x0 vss nmos_rvt l=20n nfin=4

* starving bias
n_pd pb pb vdd vdd pmos_rvt l=40n nfin=18
n_pm nb pb vdd vdd pmos_rvt l=40n nfin=18
n_nd nb nb vss vss nmos_rvt l=40n nfin=12

* ring, stage 1 held by en
* The switching devices are slvt and far wider than the starving devices, so
* the stage delay follows the starving current at every corner. While en is
* low n_pe1 holds r1 high, so r3 rests high and out rests low.
n_ps1 sp1 pb vdd vdd pmos_rvt l=40n nfin=36     $ three times the smallest ring that reaches the range, for phase noise
n_pi1 r1 r3 sp1 vdd pmos_slvt l=20n nfin=144
n_ni1 r1 r3 se1 vss nmos_slvt l=20n nfin=96
n_ne1 se1 en sn1 vss nmos_slvt l=20n nfin=96     $ as wide as the switch so stage 1 keeps the ring's timing
n_ns1 sn1 nb vss vss nmos_rvt l=40n nfin=24
n_pe1 r1 en vdd vdd pmos_rvt l=20n nfin=2

n_ps2 sp2 pb vdd vdd pmos_rvt l=40n nfin=36
n_pi2 r2 r1 sp2 vdd pmos_slvt l=20n nfin=144
n_ni2 r2 r1 sn2 vss nmos_slvt l=20n nfin=96
n_ns2 sn2 nb vss vss nmos_rvt l=40n nfin=24

n_ps3 sp3 pb vdd vdd pmos_rvt l=40n nfin=36
n_pi3 r3 r2 sp3 vdd pmos_slvt l=20n nfin=144
n_ni3 r3 r2 sn3 vss nmos_slvt l=20n nfin=96
n_ns3 sn3 nb vss vss nmos_rvt l=40n nfin=24

* band load capacitors
* Each carries 0.15 fF above its binary weight to make up for the wire load
* on its switched plate, so the steps at the carries match the others.
c_13 r1 y13 {3.83f*cfac}
n_w13 y13 b3n vss vss nmos_rvt l=20n nfin=24
c_12 r1 y12 {1.99f*cfac}
n_w12 y12 b2n vss vss nmos_rvt l=20n nfin=12
c_11 r1 y11 {1.07f*cfac}
n_w11 y11 b1n vss vss nmos_rvt l=20n nfin=6
c_10 r1 y10 {0.61f*cfac}
n_w10 y10 b0n vss vss nmos_rvt l=20n nfin=3

c_23 r2 y23 {3.83f*cfac}
n_w23 y23 b3n vss vss nmos_rvt l=20n nfin=24
c_22 r2 y22 {1.99f*cfac}
n_w22 y22 b2n vss vss nmos_rvt l=20n nfin=12
c_21 r2 y21 {1.07f*cfac}
n_w21 y21 b1n vss vss nmos_rvt l=20n nfin=6
c_20 r2 y20 {0.61f*cfac}
n_w20 y20 b0n vss vss nmos_rvt l=20n nfin=3

c_33 r3 y33 {3.83f*cfac}
n_w33 y33 b3n vss vss nmos_rvt l=20n nfin=24
c_32 r3 y32 {1.99f*cfac}
n_w32 y32 b2n vss vss nmos_rvt l=20n nfin=12
c_31 r3 y31 {1.07f*cfac}
n_w31 y31 b1n vss vss nmos_rvt l=20n nfin=6
c_30 r3 y30 {0.61f*cfac}
n_w30 y30 b0n vss vss nmos_rvt l=20n nfin=3

* output and matching dummies
n_op out r3 vdd vdd pmos_rvt l=20n nfin=4
n_on out r3 vss vss nmos_rvt l=20n nfin=3
n_dp1 d1 r1 vdd vdd pmos_rvt l=20n nfin=4
n_dn1 d1 r1 vss vss nmos_rvt l=20n nfin=3
n_dp2 d2 r2 vdd vdd pmos_rvt l=20n nfin=4
n_dn2 d2 r2 vss vss nmos_rvt l=20n nfin=3

* wire loads
cw_b3n b3n 0 {0.15f*wire*cfac}
cw_b2n b2n 0 {0.15f*wire*cfac}
cw_b1n b1n 0 {0.15f*wire*cfac}
cw_b0n b0n 0 {0.15f*wire*cfac}
cw_x3 x3 0 {0.15f*wire*cfac}
cw_x2 x2 0 {0.15f*wire*cfac}
cw_x1 x1 0 {0.15f*wire*cfac}
cw_x0 x0 0 {0.15f*wire*cfac}
cw_pb pb 0 {0.15f*wire*cfac}
cw_nb nb 0 {0.15f*wire*cfac}
cw_sp1 sp1 0 {0.15f*wire*cfac}
cw_se1 se1 0 {0.15f*wire*cfac}
cw_sn1 sn1 0 {0.15f*wire*cfac}
cw_sp2 sp2 0 {0.15f*wire*cfac}
cw_sn2 sn2 0 {0.15f*wire*cfac}
cw_sp3 sp3 0 {0.15f*wire*cfac}
cw_sn3 sn3 0 {0.15f*wire*cfac}
cw_r1 r1 0 {0.15f*wire*cfac}
cw_r2 r2 0 {0.15f*wire*cfac}
cw_r3 r3 0 {0.15f*wire*cfac}
cw_d1 d1 0 {0.15f*wire*cfac}
cw_d2 d2 0 {0.15f*wire*cfac}
cw_y13 y13 0 {0.15f*wire*cfac}
cw_y12 y12 0 {0.15f*wire*cfac}
cw_y11 y11 0 {0.15f*wire*cfac}
cw_y10 y10 0 {0.15f*wire*cfac}
cw_y23 y23 0 {0.15f*wire*cfac}
cw_y22 y22 0 {0.15f*wire*cfac}
cw_y21 y21 0 {0.15f*wire*cfac}
cw_y20 y20 0 {0.15f*wire*cfac}
cw_y33 y33 0 {0.15f*wire*cfac}
cw_y32 y32 0 {0.15f*wire*cfac}
cw_y31 y31 0 {0.15f*wire*cfac}
cw_y30 y30 0 {0.15f*wire*cfac}
.ends helper

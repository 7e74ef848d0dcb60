* helper ring oscillator
.subckt helper band3 band2 band1 band0 ibias ifine en out vdd vss

* band complements
n_i3p b3n band3 vdd vdd pmos_rvt l=20n nfin=1
n_i3n b3n band3 vss vss nmos_rvt l=20n nfin=1
n_i2p b2n band2 vdd vdd pmos_rvt l=20n nfin=1
n_i2n b2n band2 vss vss nmos_rvt l=20n nfin=1
n_i1p b1n band1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n b1n band1 vss vss nmos_rvt l=20n nfin=1
n_i0p b0n band0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n b0n band0 vss vss nmos_rvt l=20n nfin=1

* coarse bias
* pb and nb carry the fixed current only and reach the ring through RC filters
* with a corner near 40 kHz, so the thermal noise of this chain and of the
* hdac's fixed part stays out of the 1 to 10 MHz offsets that the beat count
* passes. Bands and codes act after the filters (switched legs in the ring and
* the fine chain below), so no step waits on them. After power-up these and
* hdac's filters keep the helper more than 50 ppm off for about 52 us (tt) and
* 71 us (ss), as char_helper's start-up run measures.
n_d0 ibias ibias vss vss nmos_rvt l=40n nfin=120
n_lf pb ibias vss vss nmos_rvt l=40n nfin=53     $ with n_gd at 244, every band sits 11 % low, so band 0 reaches 3.2 GHz at ff and 125 C
n_pd pb pb vdd vdd pmos_rvt l=40n nfin=20
n_pm nb pb vdd vdd pmos_rvt l=40n nfin=20
n_nd nb nb vss vss nmos_rvt l=40n nfin=10
r_pf pb pbq {100k*rfac}     $ 100k on 40p, because at a fixed corner the resistor's noise above it falls as 1/C
c_pf pbq vdd {40p*cfac}
r_nf nb nbq {100k*rfac}
c_nf nbq vss {40p*cfac}

* fine bias with band legs
* The code's share of the current, up to about 11 % plus the hdac pedestal,
* is mirrored unfiltered into small starving devices of every stage, scaled
* by the band as the ring's coarse legs are. The chain's noise reaches all
* three stages at once, so it and the DAC's fine part run wide and at a high
* current, and the chain mirrors down into the ring.
n_gd ifine ifine vss vss nmos_rvt l=40n nfin=244     $ sets the fine span, so that code 0 to 1 stays near 200 ppm
n_gf pbf ifine vss vss nmos_rvt l=40n nfin=80
n_gl3 g3 ifine vss vss nmos_rvt l=40n nfin=32
n_gs3 pbf band3 g3 vss nmos_rvt l=20n nfin=32
n_gl2 g2 ifine vss vss nmos_rvt l=40n nfin=16
n_gs2 pbf band2 g2 vss nmos_rvt l=20n nfin=16
n_gl1 g1 ifine vss vss nmos_rvt l=40n nfin=8
n_gs1 pbf band1 g1 vss nmos_rvt l=20n nfin=8
n_gl0 g0 ifine vss vss nmos_rvt l=40n nfin=4
n_gs0 pbf band0 g0 vss nmos_rvt l=20n nfin=4
n_gp pbf pbf vdd vdd pmos_rvt l=40n nfin=8
n_gm nbf pbf vdd vdd pmos_rvt l=40n nfin=8
n_gn nbf nbf vss vss nmos_rvt l=40n nfin=4

* enable buffer
* n_ne1 is as wide as the switch, and its gate couples to the stage's swing,
* so a weak driver on en would slow the ring. A local buffer holds it.
n_ep1 enb en vdd vdd pmos_rvt l=20n nfin=2
n_en1 enb en vss vss nmos_rvt l=20n nfin=2
n_ep2 enl enb vdd vdd pmos_rvt l=20n nfin=8
n_en2 enl enb vss vss nmos_rvt l=20n nfin=8

* ring, stage 1 held by en
* The switching devices are slvt and far wider than the starving devices, so
* the stage delay follows the starving current at every corner. While en is
* low n_pe1 holds r1 high, so r3 rests high and out rests low.
n_ps1 sp1 pbq vdd vdd pmos_rvt l=40n nfin=120     $ three times the size speed needs, with every ring device and load, because their channel noise sets most of the jitter and its variance falls as 1/I
n_pi1 r1 r3 sp1 vdd pmos_slvt l=20n nfin=432
n_ni1 r1 r3 se1 vss nmos_slvt l=20n nfin=288
n_ne1 se1 enl sn1 vss nmos_slvt l=20n nfin=288     $ as wide as the switch so stage 1 keeps the ring's timing
n_ns1 sn1 nbq vss vss nmos_rvt l=40n nfin=60
n_pe1 r1 enl vdd vdd pmos_rvt l=20n nfin=2

n_ps2 sp2 pbq vdd vdd pmos_rvt l=40n nfin=120
n_pi2 r2 r1 sp2 vdd pmos_slvt l=20n nfin=432
n_ni2 r2 r1 sn2 vss nmos_slvt l=20n nfin=288
n_ns2 sn2 nbq vss vss nmos_rvt l=40n nfin=60

n_ps3 sp3 pbq vdd vdd pmos_rvt l=40n nfin=120
n_pi3 r3 r2 sp3 vdd pmos_slvt l=20n nfin=432
n_ni3 r3 r2 sn3 vss nmos_slvt l=20n nfin=288
n_ns3 sn3 nbq vss vss nmos_rvt l=40n nfin=60

* ring band legs and fine starving devices
* A set band bit adds its legs, so band 15 runs on 1.75 times band 0's current.
* The legs are binary on the base device, and the fine devices have the
* same share of the fine chain as the base devices have of the coarse one.
n_pa13 q13 pbq vdd vdd pmos_rvt l=40n nfin=48
n_pk13 sp1 b3n q13 vdd pmos_slvt l=20n nfin=48
n_na13 t13 nbq vss vss nmos_rvt l=40n nfin=24
n_nk13 sn1 band3 t13 vss nmos_slvt l=20n nfin=24
n_pa12 q12 pbq vdd vdd pmos_rvt l=40n nfin=24
n_pk12 sp1 b2n q12 vdd pmos_slvt l=20n nfin=24
n_na12 t12 nbq vss vss nmos_rvt l=40n nfin=12
n_nk12 sn1 band2 t12 vss nmos_slvt l=20n nfin=12
n_pa11 q11 pbq vdd vdd pmos_rvt l=40n nfin=12
n_pk11 sp1 b1n q11 vdd pmos_slvt l=20n nfin=12
n_na11 t11 nbq vss vss nmos_rvt l=40n nfin=6
n_nk11 sn1 band1 t11 vss nmos_slvt l=20n nfin=6
n_pa10 q10 pbq vdd vdd pmos_rvt l=40n nfin=6
n_pk10 sp1 b0n q10 vdd pmos_slvt l=20n nfin=6
n_na10 t10 nbq vss vss nmos_rvt l=40n nfin=3
n_nk10 sn1 band0 t10 vss nmos_slvt l=20n nfin=3
n_pf1 sp1 pbf vdd vdd pmos_rvt l=40n nfin=12
n_nf1 sn1 nbf vss vss nmos_rvt l=40n nfin=6

n_pa23 q23 pbq vdd vdd pmos_rvt l=40n nfin=48
n_pk23 sp2 b3n q23 vdd pmos_slvt l=20n nfin=48
n_na23 t23 nbq vss vss nmos_rvt l=40n nfin=24
n_nk23 sn2 band3 t23 vss nmos_slvt l=20n nfin=24
n_pa22 q22 pbq vdd vdd pmos_rvt l=40n nfin=24
n_pk22 sp2 b2n q22 vdd pmos_slvt l=20n nfin=24
n_na22 t22 nbq vss vss nmos_rvt l=40n nfin=12
n_nk22 sn2 band2 t22 vss nmos_slvt l=20n nfin=12
n_pa21 q21 pbq vdd vdd pmos_rvt l=40n nfin=12
n_pk21 sp2 b1n q21 vdd pmos_slvt l=20n nfin=12
n_na21 t21 nbq vss vss nmos_rvt l=40n nfin=6
n_nk21 sn2 band1 t21 vss nmos_slvt l=20n nfin=6
n_pa20 q20 pbq vdd vdd pmos_rvt l=40n nfin=6
n_pk20 sp2 b0n q20 vdd pmos_slvt l=20n nfin=6
n_na20 t20 nbq vss vss nmos_rvt l=40n nfin=3
n_nk20 sn2 band0 t20 vss nmos_slvt l=20n nfin=3
n_pf2 sp2 pbf vdd vdd pmos_rvt l=40n nfin=12
n_nf2 sn2 nbf vss vss nmos_rvt l=40n nfin=6

n_pa33 q33 pbq vdd vdd pmos_rvt l=40n nfin=48
n_pk33 sp3 b3n q33 vdd pmos_slvt l=20n nfin=48
n_na33 t33 nbq vss vss nmos_rvt l=40n nfin=24
n_nk33 sn3 band3 t33 vss nmos_slvt l=20n nfin=24
n_pa32 q32 pbq vdd vdd pmos_rvt l=40n nfin=24
n_pk32 sp3 b2n q32 vdd pmos_slvt l=20n nfin=24
n_na32 t32 nbq vss vss nmos_rvt l=40n nfin=12
n_nk32 sn3 band2 t32 vss nmos_slvt l=20n nfin=12
n_pa31 q31 pbq vdd vdd pmos_rvt l=40n nfin=12
n_pk31 sp3 b1n q31 vdd pmos_slvt l=20n nfin=12
n_na31 t31 nbq vss vss nmos_rvt l=40n nfin=6
n_nk31 sn3 band1 t31 vss nmos_slvt l=20n nfin=6
n_pa30 q30 pbq vdd vdd pmos_rvt l=40n nfin=6
n_pk30 sp3 b0n q30 vdd pmos_slvt l=20n nfin=6
n_na30 t30 nbq vss vss nmos_rvt l=40n nfin=3
n_nk30 sn3 band0 t30 vss nmos_slvt l=20n nfin=3
n_pf3 sp3 pbf vdd vdd pmos_rvt l=40n nfin=12
n_nf3 sn3 nbf vss vss nmos_rvt l=40n nfin=6

* band load capacitors
* Each carries 0.15 fF above its binary weight to make up for the wire load
* on its switched plate. The band 0 bit is a quarter lighter, because its
* 2-fin and 1-fin legs carry more than their share and made the odd band
* steps the largest.
c_13 r1 y13 {8.43f*cfac}
n_w13 y13 b3n vss vss nmos_rvt l=20n nfin=72
c_12 r1 y12 {4.29f*cfac}
n_w12 y12 b2n vss vss nmos_rvt l=20n nfin=36
c_11 r1 y11 {2.22f*cfac}
n_w11 y11 b1n vss vss nmos_rvt l=20n nfin=18
c_10 r1 y10 {0.93f*cfac}
n_w10 y10 b0n vss vss nmos_rvt l=20n nfin=9

c_23 r2 y23 {8.43f*cfac}
n_w23 y23 b3n vss vss nmos_rvt l=20n nfin=72
c_22 r2 y22 {4.29f*cfac}
n_w22 y22 b2n vss vss nmos_rvt l=20n nfin=36
c_21 r2 y21 {2.22f*cfac}
n_w21 y21 b1n vss vss nmos_rvt l=20n nfin=18
c_20 r2 y20 {0.93f*cfac}
n_w20 y20 b0n vss vss nmos_rvt l=20n nfin=9

c_33 r3 y33 {8.43f*cfac}
n_w33 y33 b3n vss vss nmos_rvt l=20n nfin=72
c_32 r3 y32 {4.29f*cfac}
n_w32 y32 b2n vss vss nmos_rvt l=20n nfin=36
c_31 r3 y31 {2.22f*cfac}
n_w31 y31 b1n vss vss nmos_rvt l=20n nfin=18
c_30 r3 y30 {0.93f*cfac}
n_w30 y30 b0n vss vss nmos_rvt l=20n nfin=9

* output and matching dummies
n_op out r3 vdd vdd pmos_rvt l=20n nfin=4
n_on out r3 vss vss nmos_rvt l=20n nfin=3
n_dp1 d1 r1 vdd vdd pmos_rvt l=20n nfin=4
n_dn1 d1 r1 vss vss nmos_rvt l=20n nfin=3
n_dp2 d2 r2 vdd vdd pmos_rvt l=20n nfin=4
n_dn2 d2 r2 vss vss nmos_rvt l=20n nfin=3

* wire loads
cw_enb enb 0 {0.15f*wire*cfac}
cw_enl enl 0 {0.15f*wire*cfac}
cw_b3n b3n 0 {0.15f*wire*cfac}
cw_b2n b2n 0 {0.15f*wire*cfac}
cw_b1n b1n 0 {0.15f*wire*cfac}
cw_b0n b0n 0 {0.15f*wire*cfac}
cw_pbq pbq 0 {0.15f*wire*cfac}
cw_nbq nbq 0 {0.15f*wire*cfac}
cw_pbf pbf 0 {0.15f*wire*cfac}
cw_nbf nbf 0 {0.15f*wire*cfac}
cw_g3 g3 0 {0.15f*wire*cfac}
cw_g2 g2 0 {0.15f*wire*cfac}
cw_g1 g1 0 {0.15f*wire*cfac}
cw_g0 g0 0 {0.15f*wire*cfac}
cw_q13 q13 0 {0.15f*wire*cfac}
cw_t13 t13 0 {0.15f*wire*cfac}
cw_q12 q12 0 {0.15f*wire*cfac}
cw_t12 t12 0 {0.15f*wire*cfac}
cw_q11 q11 0 {0.15f*wire*cfac}
cw_t11 t11 0 {0.15f*wire*cfac}
cw_q10 q10 0 {0.15f*wire*cfac}
cw_t10 t10 0 {0.15f*wire*cfac}
cw_q23 q23 0 {0.15f*wire*cfac}
cw_t23 t23 0 {0.15f*wire*cfac}
cw_q22 q22 0 {0.15f*wire*cfac}
cw_t22 t22 0 {0.15f*wire*cfac}
cw_q21 q21 0 {0.15f*wire*cfac}
cw_t21 t21 0 {0.15f*wire*cfac}
cw_q20 q20 0 {0.15f*wire*cfac}
cw_t20 t20 0 {0.15f*wire*cfac}
cw_q33 q33 0 {0.15f*wire*cfac}
cw_t33 t33 0 {0.15f*wire*cfac}
cw_q32 q32 0 {0.15f*wire*cfac}
cw_t32 t32 0 {0.15f*wire*cfac}
cw_q31 q31 0 {0.15f*wire*cfac}
cw_t31 t31 0 {0.15f*wire*cfac}
cw_q30 q30 0 {0.15f*wire*cfac}
cw_t30 t30 0 {0.15f*wire*cfac}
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

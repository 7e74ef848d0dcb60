* trim latches, transparent while the stage output is low
.subckt trimsync ck d4 d3 d2 d1 d0 q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vdd vss

* clock buffer, so the stage output sees one small inverter
n_k1p ckb ck vdd vdd pmos_rvt l=20n nfin=1
n_k1n ckb ck vss vss nmos_rvt l=20n nfin=1
n_k2p ckd ckb vdd vdd pmos_rvt l=20n nfin=1
n_k2n ckd ckb vss vss nmos_rvt l=20n nfin=1

* m is the storage node: written from d while ck is low, closed through q while ck
* is high. Both paths are pass gates, so nothing fights the write.

* bit 4
n_g4p d4 ckd m4 vdd pmos_rvt l=20n nfin=1
n_g4n d4 ckb m4 vss nmos_rvt l=20n nfin=1
n_i4p qb4 m4 vdd vdd pmos_rvt l=20n nfin=1
n_i4n qb4 m4 vss vss nmos_rvt l=20n nfin=1
n_o4p q4 qb4 vdd vdd pmos_rvt l=20n nfin=1
n_o4n q4 qb4 vss vss nmos_rvt l=20n nfin=1
n_f4p q4 ckb m4 vdd pmos_rvt l=20n nfin=1
n_f4n q4 ckd m4 vss nmos_rvt l=20n nfin=1

* bit 3
n_g3p d3 ckd m3 vdd pmos_rvt l=20n nfin=1
n_g3n d3 ckb m3 vss nmos_rvt l=20n nfin=1
n_i3p qb3 m3 vdd vdd pmos_rvt l=20n nfin=1
n_i3n qb3 m3 vss vss nmos_rvt l=20n nfin=1
n_o3p q3 qb3 vdd vdd pmos_rvt l=20n nfin=1
n_o3n q3 qb3 vss vss nmos_rvt l=20n nfin=1
n_f3p q3 ckb m3 vdd pmos_rvt l=20n nfin=1
n_f3n q3 ckd m3 vss nmos_rvt l=20n nfin=1

* bit 2
n_g2p d2 ckd m2 vdd pmos_rvt l=20n nfin=1
n_g2n d2 ckb m2 vss nmos_rvt l=20n nfin=1
n_i2p qb2 m2 vdd vdd pmos_rvt l=20n nfin=1
n_i2n qb2 m2 vss vss nmos_rvt l=20n nfin=1
n_o2p q2 qb2 vdd vdd pmos_rvt l=20n nfin=1
n_o2n q2 qb2 vss vss nmos_rvt l=20n nfin=1
n_f2p q2 ckb m2 vdd pmos_rvt l=20n nfin=1
n_f2n q2 ckd m2 vss nmos_rvt l=20n nfin=1

* bit 1
n_g1p d1 ckd m1 vdd pmos_rvt l=20n nfin=1
n_g1n d1 ckb m1 vss nmos_rvt l=20n nfin=1
n_i1p qb1 m1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n qb1 m1 vss vss nmos_rvt l=20n nfin=1
n_o1p q1 qb1 vdd vdd pmos_rvt l=20n nfin=1
n_o1n q1 qb1 vss vss nmos_rvt l=20n nfin=1
n_f1p q1 ckb m1 vdd pmos_rvt l=20n nfin=1
n_f1n q1 ckd m1 vss nmos_rvt l=20n nfin=1

* bit 0
n_g0p d0 ckd m0 vdd pmos_rvt l=20n nfin=1
n_g0n d0 ckb m0 vss nmos_rvt l=20n nfin=1
n_i0p qb0 m0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n qb0 m0 vss vss nmos_rvt l=20n nfin=1
n_o0p q0 qb0 vdd vdd pmos_rvt l=20n nfin=1
n_o0n q0 qb0 vss vss nmos_rvt l=20n nfin=1
n_f0p q0 ckb m0 vdd pmos_rvt l=20n nfin=1
n_f0n q0 ckd m0 vss nmos_rvt l=20n nfin=1

* wire loads
cw_ckb ckb 0 {0.15f*wire*cfac}
cw_ckd ckd 0 {0.15f*wire*cfac}
cw_m4 m4 0 {0.15f*wire*cfac}
cw_m3 m3 0 {0.15f*wire*cfac}
cw_m2 m2 0 {0.15f*wire*cfac}
cw_m1 m1 0 {0.15f*wire*cfac}
cw_m0 m0 0 {0.15f*wire*cfac}
.ends trimsync

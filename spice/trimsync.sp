* trim latches, transparent while the stage output is low
.subckt trimsync ck d4 d3 d2 d1 d0 q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vdd vss

* clock buffer
n_k1p ckb ck vdd vdd pmos_rvt l=20n nfin=1
n_k1n ckb ck vss vss nmos_rvt l=20n nfin=1
n_k2p ckd ckb vdd vdd pmos_rvt l=20n nfin=1
n_k2n ckd ckb vss vss nmos_rvt l=20n nfin=1

* q is the storage node itself, held by a weak keeper from qb. The stage only
* hangs gates on it.

* bit 4
n_g4p d4 ckd q4 vdd pmos_rvt l=20n nfin=1
n_g4n d4 ckb q4 vss nmos_rvt l=20n nfin=1
n_i4p qb4 q4 vdd vdd pmos_rvt l=20n nfin=1
n_i4n qb4 q4 vss vss nmos_rvt l=20n nfin=1
n_h4p q4 qb4 vdd vdd pmos_rvt l=40n nfin=1   $ weak keeper, overridden through the pass gate
n_h4n q4 qb4 vss vss nmos_rvt l=40n nfin=1

* bit 3
n_g3p d3 ckd q3 vdd pmos_rvt l=20n nfin=1
n_g3n d3 ckb q3 vss nmos_rvt l=20n nfin=1
n_i3p qb3 q3 vdd vdd pmos_rvt l=20n nfin=1
n_i3n qb3 q3 vss vss nmos_rvt l=20n nfin=1
n_h3p q3 qb3 vdd vdd pmos_rvt l=40n nfin=1
n_h3n q3 qb3 vss vss nmos_rvt l=40n nfin=1

* bit 2
n_g2p d2 ckd q2 vdd pmos_rvt l=20n nfin=1
n_g2n d2 ckb q2 vss nmos_rvt l=20n nfin=1
n_i2p qb2 q2 vdd vdd pmos_rvt l=20n nfin=1
n_i2n qb2 q2 vss vss nmos_rvt l=20n nfin=1
n_h2p q2 qb2 vdd vdd pmos_rvt l=40n nfin=1
n_h2n q2 qb2 vss vss nmos_rvt l=40n nfin=1

* bit 1
n_g1p d1 ckd q1 vdd pmos_rvt l=20n nfin=1
n_g1n d1 ckb q1 vss nmos_rvt l=20n nfin=1
n_i1p qb1 q1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n qb1 q1 vss vss nmos_rvt l=20n nfin=1
n_h1p q1 qb1 vdd vdd pmos_rvt l=40n nfin=1
n_h1n q1 qb1 vss vss nmos_rvt l=40n nfin=1

* bit 0
n_g0p d0 ckd q0 vdd pmos_rvt l=20n nfin=1
n_g0n d0 ckb q0 vss nmos_rvt l=20n nfin=1
n_i0p qb0 q0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n qb0 q0 vss vss nmos_rvt l=20n nfin=1
n_h0p q0 qb0 vdd vdd pmos_rvt l=40n nfin=1
n_h0n q0 qb0 vss vss nmos_rvt l=40n nfin=1

* wire loads
cw_ckb ckb 0 {0.15f*wire*cfac}
cw_ckd ckd 0 {0.15f*wire*cfac}
.ends trimsync

* TSPC divide-by-8
* There is no reset. Each of the three toggle stages starts in whatever state
* the supply ramp leaves it, and every stage toggles from the first full input
* edge, so the output runs at in/8 within the first eight input cycles with an
* arbitrary phase. With the input stopped, the dynamic nodes leak to a rail and
* the first output period after restart can be short or long by one input cycle.
.subckt div8 in out vdd vss

* stage 1, toggles on rising in
n_1a1 a1 q1 vdd vdd pmos_rvt l=20n nfin=2
n_1a2 s1 in a1 vdd pmos_rvt l=20n nfin=2
n_1a3 s1 q1 vss vss nmos_rvt l=20n nfin=1
n_1b1 t1 in vdd vdd pmos_rvt l=20n nfin=2
n_1b2 t1 s1 b1 vss nmos_rvt l=20n nfin=2
n_1b3 b1 in vss vss nmos_rvt l=20n nfin=2
n_1c1 q1 t1 vdd vdd pmos_rvt l=20n nfin=2
n_1c2 q1 in c1 vss nmos_rvt l=20n nfin=2
n_1c3 c1 t1 vss vss nmos_rvt l=20n nfin=2
n_1kp k1 q1 vdd vdd pmos_rvt l=20n nfin=1
n_1kn k1 q1 vss vss nmos_rvt l=20n nfin=1

* stage 2, toggles on rising k1
n_2a1 a2 q2 vdd vdd pmos_rvt l=20n nfin=2
n_2a2 s2 k1 a2 vdd pmos_rvt l=20n nfin=2
n_2a3 s2 q2 vss vss nmos_rvt l=20n nfin=1
n_2b1 t2 k1 vdd vdd pmos_rvt l=20n nfin=2
n_2b2 t2 s2 b2 vss nmos_rvt l=20n nfin=2
n_2b3 b2 k1 vss vss nmos_rvt l=20n nfin=2
n_2c1 q2 t2 vdd vdd pmos_rvt l=20n nfin=2
n_2c2 q2 k1 c2 vss nmos_rvt l=20n nfin=2
n_2c3 c2 t2 vss vss nmos_rvt l=20n nfin=2
n_2kp k2 q2 vdd vdd pmos_rvt l=20n nfin=1
n_2kn k2 q2 vss vss nmos_rvt l=20n nfin=1

* stage 3, toggles on rising k2
n_3a1 a3 q3 vdd vdd pmos_rvt l=20n nfin=2
n_3a2 s3 k2 a3 vdd pmos_rvt l=20n nfin=2
n_3a3 s3 q3 vss vss nmos_rvt l=20n nfin=1
n_3b1 t3 k2 vdd vdd pmos_rvt l=20n nfin=2
n_3b2 t3 s3 b3 vss nmos_rvt l=20n nfin=2
n_3b3 b3 k2 vss vss nmos_rvt l=20n nfin=2
n_3c1 q3 t3 vdd vdd pmos_rvt l=20n nfin=2
n_3c2 q3 k2 c3 vss nmos_rvt l=20n nfin=2
n_3c3 c3 t3 vss vss nmos_rvt l=20n nfin=2

* output buffer
n_o1p k3 q3 vdd vdd pmos_rvt l=20n nfin=1
n_o1n k3 q3 vss vss nmos_rvt l=20n nfin=1
n_o2p out k3 vdd vdd pmos_rvt l=20n nfin=3
n_o2n out k3 vss vss nmos_rvt l=20n nfin=2

* wire loads
cw_a1 a1 0 {0.15f*wire*cfac}
cw_s1 s1 0 {0.15f*wire*cfac}
cw_t1 t1 0 {0.15f*wire*cfac}
cw_b1 b1 0 {0.15f*wire*cfac}
cw_q1 q1 0 {0.15f*wire*cfac}
cw_c1 c1 0 {0.15f*wire*cfac}
cw_k1 k1 0 {0.15f*wire*cfac}
cw_a2 a2 0 {0.15f*wire*cfac}
cw_s2 s2 0 {0.15f*wire*cfac}
cw_t2 t2 0 {0.15f*wire*cfac}
cw_b2 b2 0 {0.15f*wire*cfac}
cw_q2 q2 0 {0.15f*wire*cfac}
cw_c2 c2 0 {0.15f*wire*cfac}
cw_k2 k2 0 {0.15f*wire*cfac}
cw_a3 a3 0 {0.15f*wire*cfac}
cw_s3 s3 0 {0.15f*wire*cfac}
cw_t3 t3 0 {0.15f*wire*cfac}
cw_b3 b3 0 {0.15f*wire*cfac}
cw_q3 q3 0 {0.15f*wire*cfac}
cw_c3 c3 0 {0.15f*wire*cfac}
cw_k3 k3 0 {0.15f*wire*cfac}
.ends div8

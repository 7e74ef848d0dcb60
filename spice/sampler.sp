* helper sampler: StrongARM, SR latch and two retiming flops
.subckt sampler ck d q vdd vss

* mid-rail reference for the second input
r_top vdd ref {16k*rfac}   $ low enough that kickback moves ref by well under 1 mV
r_bot ref vss {16k*rfac}
c_ref ref vss {40f*cfac}

* StrongARM latch
n_tail t ck vss vss nmos_rvt l=20n nfin=6
n_ind xd d t vss nmos_slvt l=20n nfin=2   $ slvt so the pair conducts at mid-rail, 2 fins for low kickback (offset is swapped out)
n_inr xr ref t vss nmos_slvt l=20n nfin=2
n_nd od orr xd vss nmos_rvt l=20n nfin=2
n_nr orr od xr vss nmos_rvt l=20n nfin=2
n_pd od orr vdd vdd pmos_rvt l=20n nfin=2
n_pr orr od vdd vdd pmos_rvt l=20n nfin=2
n_rod od ck vdd vdd pmos_rvt l=20n nfin=1
n_ror orr ck vdd vdd pmos_rvt l=20n nfin=1
n_rxd xd ck vdd vdd pmos_rvt l=20n nfin=1
n_rxr xr ck vdd vdd pmos_rvt l=20n nfin=1

* output inverters keep the SR latch state off the latch nodes
n_odp odb od vdd vdd pmos_rvt l=20n nfin=1
n_odn odb od vss vss nmos_rvt l=20n nfin=1
n_orp orb orr vdd vdd pmos_rvt l=20n nfin=1
n_orn orb orr vss vss nmos_rvt l=20n nfin=1

* SR latch, s set when d was above ref
n_s1p s1 orb vdd vdd pmos_rvt l=20n nfin=1
n_s2p s sb s1 vdd pmos_rvt l=20n nfin=1
n_s1n s orb vss vss nmos_rvt l=20n nfin=1
n_s2n s sb vss vss nmos_rvt l=20n nfin=1
n_r1p r1 odb vdd vdd pmos_rvt l=20n nfin=1
n_r2p sb s r1 vdd pmos_rvt l=20n nfin=1
n_r1n sb odb vss vss nmos_rvt l=20n nfin=1
n_r2n sb s vss vss nmos_rvt l=20n nfin=1

* retiming clock
n_cbp cb ck vdd vdd pmos_rvt l=20n nfin=2
n_cbn cb ck vss vss nmos_rvt l=20n nfin=2

* first retiming flop, inverting
n_f1ip m1 s f1ip vdd pmos_rvt l=20n nfin=1
n_f1cp f1ip ck vdd vdd pmos_rvt l=20n nfin=1
n_f1in m1 s f1in vss nmos_rvt l=20n nfin=1
n_f1cn f1in cb vss vss nmos_rvt l=20n nfin=1
n_f1mp mf1 m1 vdd vdd pmos_rvt l=20n nfin=1
n_f1mn mf1 m1 vss vss nmos_rvt l=20n nfin=1
n_f1kp m1 mf1 f1kp vdd pmos_rvt l=20n nfin=1
n_f1kcp f1kp cb vdd vdd pmos_rvt l=20n nfin=1
n_f1kn m1 mf1 f1kn vss nmos_rvt l=20n nfin=1
n_f1kcn f1kn ck vss vss nmos_rvt l=20n nfin=1
n_f1sp sb1 m1 f1sp vdd pmos_rvt l=20n nfin=1
n_f1scp f1sp cb vdd vdd pmos_rvt l=20n nfin=1
n_f1sn sb1 m1 f1sn vss nmos_rvt l=20n nfin=1
n_f1scn f1sn ck vss vss nmos_rvt l=20n nfin=1
n_f1qp q1 sb1 vdd vdd pmos_rvt l=20n nfin=1
n_f1qn q1 sb1 vss vss nmos_rvt l=20n nfin=1
n_f1hp sb1 q1 f1hp vdd pmos_rvt l=20n nfin=1
n_f1hcp f1hp ck vdd vdd pmos_rvt l=20n nfin=1
n_f1hn sb1 q1 f1hn vss nmos_rvt l=20n nfin=1
n_f1hcn f1hn cb vss vss nmos_rvt l=20n nfin=1

* second retiming flop, inverting
n_f2ip m2 q1 f2ip vdd pmos_rvt l=20n nfin=1
n_f2cp f2ip ck vdd vdd pmos_rvt l=20n nfin=1
n_f2in m2 q1 f2in vss nmos_rvt l=20n nfin=1
n_f2cn f2in cb vss vss nmos_rvt l=20n nfin=1
n_f2mp mf2 m2 vdd vdd pmos_rvt l=20n nfin=1
n_f2mn mf2 m2 vss vss nmos_rvt l=20n nfin=1
n_f2kp m2 mf2 f2kp vdd pmos_rvt l=20n nfin=1
n_f2kcp f2kp cb vdd vdd pmos_rvt l=20n nfin=1
n_f2kn m2 mf2 f2kn vss nmos_rvt l=20n nfin=1
n_f2kcn f2kn ck vss vss nmos_rvt l=20n nfin=1
n_f2sp sb2 m2 f2sp vdd pmos_rvt l=20n nfin=1
n_f2scp f2sp cb vdd vdd pmos_rvt l=20n nfin=1
n_f2sn sb2 m2 f2sn vss nmos_rvt l=20n nfin=1
n_f2scn f2sn ck vss vss nmos_rvt l=20n nfin=1
n_f2qp q sb2 vdd vdd pmos_rvt l=20n nfin=2
n_f2qn q sb2 vss vss nmos_rvt l=20n nfin=2
n_f2hp sb2 q f2hp vdd pmos_rvt l=20n nfin=1
n_f2hcp f2hp ck vdd vdd pmos_rvt l=20n nfin=1
n_f2hn sb2 q f2hn vss nmos_rvt l=20n nfin=1
n_f2hcn f2hn cb vss vss nmos_rvt l=20n nfin=1

* wire loads
cw_ref ref 0 {0.15f*wire*cfac}
cw_t t 0 {0.15f*wire*cfac}
cw_xd xd 0 {0.15f*wire*cfac}
cw_xr xr 0 {0.15f*wire*cfac}
cw_od od 0 {0.15f*wire*cfac}
cw_orr orr 0 {0.15f*wire*cfac}
cw_odb odb 0 {0.15f*wire*cfac}
cw_orb orb 0 {0.15f*wire*cfac}
cw_s s 0 {0.15f*wire*cfac}
cw_sb sb 0 {0.15f*wire*cfac}
cw_s1 s1 0 {0.15f*wire*cfac}
cw_r1 r1 0 {0.15f*wire*cfac}
cw_cb cb 0 {0.15f*wire*cfac}
cw_m1 m1 0 {0.15f*wire*cfac}
cw_mf1 mf1 0 {0.15f*wire*cfac}
cw_sb1 sb1 0 {0.15f*wire*cfac}
cw_q1 q1 0 {0.15f*wire*cfac}
cw_f1ip f1ip 0 {0.15f*wire*cfac}
cw_f1in f1in 0 {0.15f*wire*cfac}
cw_f1kp f1kp 0 {0.15f*wire*cfac}
cw_f1kn f1kn 0 {0.15f*wire*cfac}
cw_f1sp f1sp 0 {0.15f*wire*cfac}
cw_f1sn f1sn 0 {0.15f*wire*cfac}
cw_f1hp f1hp 0 {0.15f*wire*cfac}
cw_f1hn f1hn 0 {0.15f*wire*cfac}
cw_m2 m2 0 {0.15f*wire*cfac}
cw_mf2 mf2 0 {0.15f*wire*cfac}
cw_sb2 sb2 0 {0.15f*wire*cfac}
cw_f2ip f2ip 0 {0.15f*wire*cfac}
cw_f2in f2in 0 {0.15f*wire*cfac}
cw_f2kp f2kp 0 {0.15f*wire*cfac}
cw_f2kn f2kn 0 {0.15f*wire*cfac}
cw_f2sp f2sp 0 {0.15f*wire*cfac}
cw_f2sn f2sn 0 {0.15f*wire*cfac}
cw_f2hp f2hp 0 {0.15f*wire*cfac}
cw_f2hn f2hn 0 {0.15f*wire*cfac}
.ends sampler

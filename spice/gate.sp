* glitch-free clock gate, en taken at ck fall and passed on while ck is low
.subckt gate ck en q vdd vss

* local clocks
n_ckb_p ckb ck vdd vdd pmos_rvt l=20n nfin=1   $ the latch clocks carry no tap timing, so 1-fin devices here
n_ckb_n ckb ck vss vss nmos_rvt l=20n nfin=1
n_ckd_p ckd ckb vdd vdd pmos_rvt l=20n nfin=1
n_ckd_n ckd ckb vss vss nmos_rvt l=20n nfin=1

* first latch, open while ck is high
n_a_p1 a_p en vdd vdd pmos_rvt l=20n nfin=1
n_a_p2 a ckb a_p vdd pmos_rvt l=20n nfin=1
n_a_n2 a ckd a_n vss nmos_rvt l=20n nfin=1
n_a_n1 a_n en vss vss nmos_rvt l=20n nfin=1
n_ab_p ab a vdd vdd pmos_rvt l=20n nfin=1
n_ab_n ab a vss vss nmos_rvt l=20n nfin=1
n_af_p1 af_p ab vdd vdd pmos_rvt l=20n nfin=1
n_af_p2 a ckd af_p vdd pmos_rvt l=20n nfin=1
n_af_n2 a ckb af_n vss nmos_rvt l=20n nfin=1
n_af_n1 af_n ab vss vss nmos_rvt l=20n nfin=1

* second latch, open while ck is low
n_b_p1 b_p a vdd vdd pmos_rvt l=20n nfin=1
n_b_p2 b ckd b_p vdd pmos_rvt l=20n nfin=1
n_b_n2 b ckb b_n vss nmos_rvt l=20n nfin=1
n_b_n1 b_n a vss vss nmos_rvt l=20n nfin=1
n_bb_p bb b vdd vdd pmos_rvt l=20n nfin=1
n_bb_n bb b vss vss nmos_rvt l=20n nfin=1
n_bf_p1 bf_p bb vdd vdd pmos_rvt l=20n nfin=1
n_bf_p2 b ckb bf_p vdd pmos_rvt l=20n nfin=1
n_bf_n2 b ckd bf_n vss nmos_rvt l=20n nfin=1
n_bf_n1 bf_n bb vss vss nmos_rvt l=20n nfin=1

* and with ck
n_x_pc x ck vdd vdd pmos_rvt l=20n nfin=12  $ sets the tap edge off a slow stage edge, 0.75 ps a sigma at 6 fins
n_x_pb x b vdd vdd pmos_rvt l=20n nfin=2
n_x_nc x ck x_n vss nmos_rvt l=20n nfin=12
n_x_nb x_n b vss vss nmos_rvt l=20n nfin=16    $ wide lower device evens out the rise and fall delay of q
n_q_p q x vdd vdd pmos_rvt l=20n nfin=9        $ drives the 1.3 fF input of spine
n_q_n q x vss vss nmos_rvt l=20n nfin=6

* wire loads
cw_ckb ckb 0 {0.15f*wire*cfac}
cw_ckd ckd 0 {0.15f*wire*cfac}
cw_a_p a_p 0 {0.15f*wire*cfac}
cw_a a 0 {0.15f*wire*cfac}
cw_a_n a_n 0 {0.15f*wire*cfac}
cw_ab ab 0 {0.15f*wire*cfac}
cw_af_p af_p 0 {0.15f*wire*cfac}
cw_af_n af_n 0 {0.15f*wire*cfac}
cw_b_p b_p 0 {0.15f*wire*cfac}
cw_b b 0 {0.15f*wire*cfac}
cw_b_n b_n 0 {0.15f*wire*cfac}
cw_bb bb 0 {0.15f*wire*cfac}
cw_bf_p bf_p 0 {0.15f*wire*cfac}
cw_bf_n bf_n 0 {0.15f*wire*cfac}
cw_x x 0 {0.15f*wire*cfac}
cw_x_n x_n 0 {0.15f*wire*cfac}
.ends gate

* lock, sign and harmonic detector on the line
.subckt lockdet ph0 ph3 ph5 ph8 nb pb lock late order1 order0 vdd vss

* reference, plain and delayed by the window
* The plain path keeps its starving devices, held fully on, so only the starving current differs.
n_pr1 r_p vss vdd vdd pmos_rvt l=40n nfin=2
n_pr2 r_x ph0 r_p vdd pmos_rvt l=20n nfin=1
n_nr2 r_x ph0 r_n vss nmos_rvt l=20n nfin=1
n_nr1 r_n vdd vss vss nmos_rvt l=40n nfin=1
n_pref ref r_x vdd vdd pmos_rvt l=20n nfin=1
n_nref ref r_x vss vss nmos_rvt l=20n nfin=1
n_prw1 rw_p pb vdd vdd pmos_rvt l=40n nfin=2
n_prw2 rw_x ph0 rw_p vdd pmos_rvt l=20n nfin=1
n_nrw2 rw_x ph0 rw_n vss nmos_rvt l=20n nfin=1
n_nrw1 rw_n nb vss vss nmos_rvt l=40n nfin=1   $ a sixth of the stage starving devices, so the window follows the stage delay
c_rw rw_x vss {0.2f*cfac}   $ sets the window to about half a stage (T/16)
n_prefw refw rw_x vdd vdd pmos_rvt l=20n nfin=1
n_nrefw refw rw_x vss vss nmos_rvt l=20n nfin=1

* feedback clocks, plain and delayed by the window
* Two extra inverters in each clock path put the sampling point of the flops on the l8 edge.
n_pf1 f_p vss vdd vdd pmos_rvt l=40n nfin=2
n_pf2 f_x ph8 f_p vdd pmos_rvt l=20n nfin=1
n_nf2 f_x ph8 f_n vss nmos_rvt l=20n nfin=1
n_nf1 f_n vdd vss vss nmos_rvt l=40n nfin=1
n_pc1 c1 f_x vdd vdd pmos_rvt l=20n nfin=1
n_nc1 c1 f_x vss vss nmos_rvt l=20n nfin=1
c_c1 c1 vss {0.15f*cfac}   $ trims the sampling point onto the l8 edge
n_pc2 c2 c1 vdd vdd pmos_rvt l=20n nfin=1
n_nc2 c2 c1 vss vss nmos_rvt l=20n nfin=1
n_pck ck c2 vdd vdd pmos_rvt l=20n nfin=2
n_nck ck c2 vss vss nmos_rvt l=20n nfin=2
n_pckb ckb ck vdd vdd pmos_rvt l=20n nfin=2
n_nckb ckb ck vss vss nmos_rvt l=20n nfin=2
n_pfw1 fw_p pb vdd vdd pmos_rvt l=40n nfin=2
n_pfw2 fw_x ph8 fw_p vdd pmos_rvt l=20n nfin=1
n_nfw2 fw_x ph8 fw_n vss nmos_rvt l=20n nfin=1
n_nfw1 fw_n nb vss vss nmos_rvt l=40n nfin=1
c_fw fw_x vss {0.2f*cfac}
n_pdw1 dw1 fw_x vdd vdd pmos_rvt l=20n nfin=1
n_ndw1 dw1 fw_x vss vss nmos_rvt l=20n nfin=1
c_dw1 dw1 vss {0.15f*cfac}
n_pdw2 dw2 dw1 vdd vdd pmos_rvt l=20n nfin=1
n_ndw2 dw2 dw1 vss vss nmos_rvt l=20n nfin=1
n_pckw ckw dw2 vdd vdd pmos_rvt l=20n nfin=1
n_nckw ckw dw2 vss vss nmos_rvt l=20n nfin=1
n_pckwb ckwb ckw vdd vdd pmos_rvt l=20n nfin=1
n_nckwb ckwb ckw vss vss nmos_rvt l=20n nfin=1

* late flop
* Its data is a copy of ref with 0.2 fF more load. Sampling ref itself put the sign
* decision 1 to 2 ps ahead of the l8 edge, with 2 to 3 ps of hysteresis, which at ff,
* 125 C and 0.665 V ate the whole half window.
n_prefl refl r_x vdd vdd pmos_rvt l=20n nfin=1
n_nrefl refl r_x vss vss nmos_rvt l=20n nfin=1
c_refl refl vss {0.2f*cfac}
n_nlatet1 refl ckb late_m1 vss nmos_rvt l=20n nfin=1
n_platet1 refl ck late_m1 vdd pmos_rvt l=20n nfin=1
n_plate1 late_m2 late_m1 vdd vdd pmos_rvt l=20n nfin=1
n_nlate1 late_m2 late_m1 vss vss nmos_rvt l=20n nfin=1
n_plate2 late_m3 late_m2 vdd vdd pmos_rvt l=20n nfin=1
n_nlate2 late_m3 late_m2 vss vss nmos_rvt l=20n nfin=1
n_nlatet2 late_m3 ck late_m1 vss nmos_rvt l=20n nfin=1
n_platet2 late_m3 ckb late_m1 vdd pmos_rvt l=20n nfin=1
n_nlatet3 late_m2 ck late_s1 vss nmos_rvt l=20n nfin=1
n_platet3 late_m2 ckb late_s1 vdd pmos_rvt l=20n nfin=1
n_plate3 late_q late_s1 vdd vdd pmos_rvt l=20n nfin=1
n_nlate3 late_q late_s1 vss vss nmos_rvt l=20n nfin=1
n_plate4 late_s2 late_q vdd vdd pmos_rvt l=20n nfin=1
n_nlate4 late_s2 late_q vss vss nmos_rvt l=20n nfin=1
n_nlatet4 late_s2 ckb late_s1 vss nmos_rvt l=20n nfin=1
n_platet4 late_s2 ck late_s1 vdd pmos_rvt l=20n nfin=1

* hi flop
n_nhit1 refw ckb hi_m1 vss nmos_rvt l=20n nfin=1
n_phit1 refw ck hi_m1 vdd pmos_rvt l=20n nfin=1
n_phi1 hi_m2 hi_m1 vdd vdd pmos_rvt l=20n nfin=1
n_nhi1 hi_m2 hi_m1 vss vss nmos_rvt l=20n nfin=1
n_phi2 hi_m3 hi_m2 vdd vdd pmos_rvt l=20n nfin=1
n_nhi2 hi_m3 hi_m2 vss vss nmos_rvt l=20n nfin=1
n_nhit2 hi_m3 ck hi_m1 vss nmos_rvt l=20n nfin=1
n_phit2 hi_m3 ckb hi_m1 vdd pmos_rvt l=20n nfin=1
n_nhit3 hi_m2 ck hi_s1 vss nmos_rvt l=20n nfin=1
n_phit3 hi_m2 ckb hi_s1 vdd pmos_rvt l=20n nfin=1
n_phi3 hi_q hi_s1 vdd vdd pmos_rvt l=20n nfin=1
n_nhi3 hi_q hi_s1 vss vss nmos_rvt l=20n nfin=1
n_phi4 hi_s2 hi_q vdd vdd pmos_rvt l=20n nfin=1
n_nhi4 hi_s2 hi_q vss vss nmos_rvt l=20n nfin=1
n_nhit4 hi_s2 ckb hi_s1 vss nmos_rvt l=20n nfin=1
n_phit4 hi_s2 ck hi_s1 vdd pmos_rvt l=20n nfin=1

* lo flop
n_nlot1 ref ckwb lo_m1 vss nmos_rvt l=20n nfin=1
n_plot1 ref ckw lo_m1 vdd pmos_rvt l=20n nfin=1
n_plo1 lo_m2 lo_m1 vdd vdd pmos_rvt l=20n nfin=1
n_nlo1 lo_m2 lo_m1 vss vss nmos_rvt l=20n nfin=1
n_plo2 lo_m3 lo_m2 vdd vdd pmos_rvt l=20n nfin=1
n_nlo2 lo_m3 lo_m2 vss vss nmos_rvt l=20n nfin=1
n_nlot2 lo_m3 ckw lo_m1 vss nmos_rvt l=20n nfin=1
n_plot2 lo_m3 ckwb lo_m1 vdd pmos_rvt l=20n nfin=1
n_nlot3 lo_m2 ckw lo_s1 vss nmos_rvt l=20n nfin=1
n_plot3 lo_m2 ckwb lo_s1 vdd pmos_rvt l=20n nfin=1
n_plo3 lo_q lo_s1 vdd vdd pmos_rvt l=20n nfin=1
n_nlo3 lo_q lo_s1 vss vss nmos_rvt l=20n nfin=1
n_plo4 lo_s2 lo_q vdd vdd pmos_rvt l=20n nfin=1
n_nlo4 lo_s2 lo_q vss vss nmos_rvt l=20n nfin=1
n_nlot4 lo_s2 ckwb lo_s1 vss nmos_rvt l=20n nfin=1
n_plot4 lo_s2 ckw lo_s1 vdd pmos_rvt l=20n nfin=1

* outputs
n_plateo late_b late_q vdd vdd pmos_rvt l=20n nfin=1
n_nlateo late_b late_q vss vss nmos_rvt l=20n nfin=1
n_plateo2 late late_b vdd vdd pmos_rvt l=20n nfin=1
n_nlateo2 late late_b vss vss nmos_rvt l=20n nfin=1

* lock when fb is inside ref plus or minus the window
n_plkd1 lock_d hi_b vdd vdd pmos_rvt l=20n nfin=1
n_plkd2 lock_d lo_q vdd vdd pmos_rvt l=20n nfin=1
n_nlkd1 lock_d hi_b lock_m vss nmos_rvt l=20n nfin=1
n_nlkd2 lock_m lo_q vss vss nmos_rvt l=20n nfin=1
n_phib hi_b hi_q vdd vdd pmos_rvt l=20n nfin=1
n_nhib hi_b hi_q vss vss nmos_rvt l=20n nfin=1

* lock retimed on the next feedback edge
n_nlkt1 lock_d ckb lk_m1 vss nmos_rvt l=20n nfin=1
n_plkt1 lock_d ck lk_m1 vdd pmos_rvt l=20n nfin=1
n_plk1 lk_m2 lk_m1 vdd vdd pmos_rvt l=20n nfin=1
n_nlk1 lk_m2 lk_m1 vss vss nmos_rvt l=20n nfin=1
n_plk2 lk_m3 lk_m2 vdd vdd pmos_rvt l=20n nfin=1
n_nlk2 lk_m3 lk_m2 vss vss nmos_rvt l=20n nfin=1
n_nlkt2 lk_m3 ck lk_m1 vss nmos_rvt l=20n nfin=1
n_plkt2 lk_m3 ckb lk_m1 vdd pmos_rvt l=20n nfin=1
n_nlkt3 lk_m2 ck lk_s1 vss nmos_rvt l=20n nfin=1
n_plkt3 lk_m2 ckb lk_s1 vdd pmos_rvt l=20n nfin=1
n_plk3 lock_q lk_s1 vdd vdd pmos_rvt l=20n nfin=1
n_nlk3 lock_q lk_s1 vss vss nmos_rvt l=20n nfin=1
n_plk4 lk_s2 lock_q vdd vdd pmos_rvt l=20n nfin=1
n_nlk4 lk_s2 lock_q vss vss nmos_rvt l=20n nfin=1
n_nlkt4 lk_s2 ckb lk_s1 vss nmos_rvt l=20n nfin=1
n_plkt4 lk_s2 ck lk_s1 vdd pmos_rvt l=20n nfin=1
n_plocko lock lock_q vdd vdd pmos_rvt l=20n nfin=1
n_nlocko lock lock_q vss vss nmos_rvt l=20n nfin=1

* o1 input, built like the reference path so that it is sampled at the same instant
n_po1s1 o1_p vss vdd vdd pmos_rvt l=40n nfin=2
n_po1s2 o1_x ph3 o1_p vdd pmos_rvt l=20n nfin=1
n_no1s2 o1_x ph3 o1_n vss nmos_rvt l=20n nfin=1
n_no1s1 o1_n vdd vss vss nmos_rvt l=40n nfin=1
n_po1i o1_d o1_x vdd vdd pmos_rvt l=20n nfin=1
n_no1i o1_d o1_x vss vss nmos_rvt l=20n nfin=1
* o1 flop
n_no1t1 o1_d ckb o1_m1 vss nmos_rvt l=20n nfin=1
n_po1t1 o1_d ck o1_m1 vdd pmos_rvt l=20n nfin=1
n_po11 o1_m2 o1_m1 vdd vdd pmos_rvt l=20n nfin=1
n_no11 o1_m2 o1_m1 vss vss nmos_rvt l=20n nfin=1
n_po12 o1_m3 o1_m2 vdd vdd pmos_rvt l=20n nfin=1
n_no12 o1_m3 o1_m2 vss vss nmos_rvt l=20n nfin=1
n_no1t2 o1_m3 ck o1_m1 vss nmos_rvt l=20n nfin=1
n_po1t2 o1_m3 ckb o1_m1 vdd pmos_rvt l=20n nfin=1
n_no1t3 o1_m2 ck o1_s1 vss nmos_rvt l=20n nfin=1
n_po1t3 o1_m2 ckb o1_s1 vdd pmos_rvt l=20n nfin=1
n_po13 o1_q o1_s1 vdd vdd pmos_rvt l=20n nfin=1
n_no13 o1_q o1_s1 vss vss nmos_rvt l=20n nfin=1
n_po14 o1_s2 o1_q vdd vdd pmos_rvt l=20n nfin=1
n_no14 o1_s2 o1_q vss vss nmos_rvt l=20n nfin=1
n_no1t4 o1_s2 ckb o1_s1 vss nmos_rvt l=20n nfin=1
n_po1t4 o1_s2 ck o1_s1 vdd pmos_rvt l=20n nfin=1
n_po1o1 o1_b o1_q vdd vdd pmos_rvt l=20n nfin=1
n_no1o1 o1_b o1_q vss vss nmos_rvt l=20n nfin=1
n_po1o2 order1 o1_b vdd vdd pmos_rvt l=20n nfin=1
n_no1o2 order1 o1_b vss vss nmos_rvt l=20n nfin=1

* o0 input, built like the reference path so that it is sampled at the same instant
n_po0s1 o0_p vss vdd vdd pmos_rvt l=40n nfin=2
n_po0s2 o0_x ph5 o0_p vdd pmos_rvt l=20n nfin=1
n_no0s2 o0_x ph5 o0_n vss nmos_rvt l=20n nfin=1
n_no0s1 o0_n vdd vss vss nmos_rvt l=40n nfin=1
n_po0i o0_d o0_x vdd vdd pmos_rvt l=20n nfin=1
n_no0i o0_d o0_x vss vss nmos_rvt l=20n nfin=1
* o0 flop
n_no0t1 o0_d ckb o0_m1 vss nmos_rvt l=20n nfin=1
n_po0t1 o0_d ck o0_m1 vdd pmos_rvt l=20n nfin=1
n_po01 o0_m2 o0_m1 vdd vdd pmos_rvt l=20n nfin=1
n_no01 o0_m2 o0_m1 vss vss nmos_rvt l=20n nfin=1
n_po02 o0_m3 o0_m2 vdd vdd pmos_rvt l=20n nfin=1
n_no02 o0_m3 o0_m2 vss vss nmos_rvt l=20n nfin=1
n_no0t2 o0_m3 ck o0_m1 vss nmos_rvt l=20n nfin=1
n_po0t2 o0_m3 ckb o0_m1 vdd pmos_rvt l=20n nfin=1
n_no0t3 o0_m2 ck o0_s1 vss nmos_rvt l=20n nfin=1
n_po0t3 o0_m2 ckb o0_s1 vdd pmos_rvt l=20n nfin=1
n_po03 o0_q o0_s1 vdd vdd pmos_rvt l=20n nfin=1
n_no03 o0_q o0_s1 vss vss nmos_rvt l=20n nfin=1
n_po04 o0_s2 o0_q vdd vdd pmos_rvt l=20n nfin=1
n_no04 o0_s2 o0_q vss vss nmos_rvt l=20n nfin=1
n_no0t4 o0_s2 ckb o0_s1 vss nmos_rvt l=20n nfin=1
n_po0t4 o0_s2 ck o0_s1 vdd pmos_rvt l=20n nfin=1
n_po0o1 o0_b o0_q vdd vdd pmos_rvt l=20n nfin=1
n_no0o1 o0_b o0_q vss vss nmos_rvt l=20n nfin=1
n_po0o2 order0 o0_b vdd vdd pmos_rvt l=20n nfin=1
n_no0o2 order0 o0_b vss vss nmos_rvt l=20n nfin=1

* wire loads
cw_r_p r_p 0 {0.15f*wire*cfac}
cw_r_x r_x 0 {0.15f*wire*cfac}
cw_r_n r_n 0 {0.15f*wire*cfac}
cw_ref ref 0 {0.15f*wire*cfac}
cw_rw_p rw_p 0 {0.15f*wire*cfac}
cw_rw_x rw_x 0 {0.15f*wire*cfac}
cw_rw_n rw_n 0 {0.15f*wire*cfac}
cw_refw refw 0 {0.15f*wire*cfac}
cw_refl refl 0 {0.15f*wire*cfac}
cw_f_p f_p 0 {0.15f*wire*cfac}
cw_f_x f_x 0 {0.15f*wire*cfac}
cw_f_n f_n 0 {0.15f*wire*cfac}
cw_c1 c1 0 {0.15f*wire*cfac}
cw_c2 c2 0 {0.15f*wire*cfac}
cw_ck ck 0 {0.15f*wire*cfac}
cw_ckb ckb 0 {0.15f*wire*cfac}
cw_fw_p fw_p 0 {0.15f*wire*cfac}
cw_fw_x fw_x 0 {0.15f*wire*cfac}
cw_fw_n fw_n 0 {0.15f*wire*cfac}
cw_dw1 dw1 0 {0.15f*wire*cfac}
cw_dw2 dw2 0 {0.15f*wire*cfac}
cw_ckw ckw 0 {0.15f*wire*cfac}
cw_ckwb ckwb 0 {0.15f*wire*cfac}
cw_late_m1 late_m1 0 {0.15f*wire*cfac}
cw_late_m2 late_m2 0 {0.15f*wire*cfac}
cw_late_m3 late_m3 0 {0.15f*wire*cfac}
cw_late_s1 late_s1 0 {0.15f*wire*cfac}
cw_late_s2 late_s2 0 {0.15f*wire*cfac}
cw_late_q late_q 0 {0.15f*wire*cfac}
cw_hi_m1 hi_m1 0 {0.15f*wire*cfac}
cw_hi_m2 hi_m2 0 {0.15f*wire*cfac}
cw_hi_m3 hi_m3 0 {0.15f*wire*cfac}
cw_hi_s1 hi_s1 0 {0.15f*wire*cfac}
cw_hi_s2 hi_s2 0 {0.15f*wire*cfac}
cw_hi_q hi_q 0 {0.15f*wire*cfac}
cw_lo_m1 lo_m1 0 {0.15f*wire*cfac}
cw_lo_m2 lo_m2 0 {0.15f*wire*cfac}
cw_lo_m3 lo_m3 0 {0.15f*wire*cfac}
cw_lo_s1 lo_s1 0 {0.15f*wire*cfac}
cw_lo_s2 lo_s2 0 {0.15f*wire*cfac}
cw_lo_q lo_q 0 {0.15f*wire*cfac}
cw_late_b late_b 0 {0.15f*wire*cfac}
cw_lock_d lock_d 0 {0.15f*wire*cfac}
cw_lock_m lock_m 0 {0.15f*wire*cfac}
cw_hi_b hi_b 0 {0.15f*wire*cfac}
cw_lk_m1 lk_m1 0 {0.15f*wire*cfac}
cw_lk_m2 lk_m2 0 {0.15f*wire*cfac}
cw_lk_m3 lk_m3 0 {0.15f*wire*cfac}
cw_lk_s1 lk_s1 0 {0.15f*wire*cfac}
cw_lk_s2 lk_s2 0 {0.15f*wire*cfac}
cw_lock_q lock_q 0 {0.15f*wire*cfac}
cw_o1_p o1_p 0 {0.15f*wire*cfac}
cw_o1_x o1_x 0 {0.15f*wire*cfac}
cw_o1_n o1_n 0 {0.15f*wire*cfac}
cw_o1_d o1_d 0 {0.15f*wire*cfac}
cw_o1_m1 o1_m1 0 {0.15f*wire*cfac}
cw_o1_m2 o1_m2 0 {0.15f*wire*cfac}
cw_o1_m3 o1_m3 0 {0.15f*wire*cfac}
cw_o1_s1 o1_s1 0 {0.15f*wire*cfac}
cw_o1_s2 o1_s2 0 {0.15f*wire*cfac}
cw_o1_q o1_q 0 {0.15f*wire*cfac}
cw_o1_b o1_b 0 {0.15f*wire*cfac}
cw_o0_p o0_p 0 {0.15f*wire*cfac}
cw_o0_x o0_x 0 {0.15f*wire*cfac}
cw_o0_n o0_n 0 {0.15f*wire*cfac}
cw_o0_d o0_d 0 {0.15f*wire*cfac}
cw_o0_m1 o0_m1 0 {0.15f*wire*cfac}
cw_o0_m2 o0_m2 0 {0.15f*wire*cfac}
cw_o0_m3 o0_m3 0 {0.15f*wire*cfac}
cw_o0_s1 o0_s1 0 {0.15f*wire*cfac}
cw_o0_s2 o0_s2 0 {0.15f*wire*cfac}
cw_o0_q o0_q 0 {0.15f*wire*cfac}
cw_o0_b o0_b 0 {0.15f*wire*cfac}
.ends lockdet

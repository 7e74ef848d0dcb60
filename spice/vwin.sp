* control-window flags for vctrl
.subckt vwin vctrl clk hi lo vdd vss

* thresholds at 85 % and 15 % of the supply
r_top vdd th_hi {22.5k*rfac}
r_mid th_hi th_lo {105k*rfac}
r_bot th_lo vss {22.5k*rfac}
* The taps see the comparators' kickback, which vctrl's own pump cap absorbs. Without
* these caps the kick moved the trip points by 30 mV.
c_th_hi th_hi vss {20f*cfac}
c_th_lo th_lo vss {20f*cfac}

* hi: NMOS-input StrongARM, evaluates while clk is high
n_ht ht clk vss vss nmos_rvt l=20n nfin=4
n_h1 ha vctrl ht vss nmos_rvt l=20n nfin=4
n_h2 hb th_hi ht vss nmos_rvt l=20n nfin=4
n_hl1 hx1 hx2 ha vss nmos_rvt l=20n nfin=2
n_hl2 hx2 hx1 hb vss nmos_rvt l=20n nfin=2
n_hp1 hx1 hx2 vdd vdd pmos_rvt l=20n nfin=6   $ wide, so the latch regenerates before both sides discharge
n_hp2 hx2 hx1 vdd vdd pmos_rvt l=20n nfin=6
n_hr1 hx1 clk vdd vdd pmos_rvt l=20n nfin=1
n_hr2 hx2 clk vdd vdd pmos_rvt l=20n nfin=1
n_hr3 ha clk vdd vdd pmos_rvt l=20n nfin=1
n_hr4 hb clk vdd vdd pmos_rvt l=20n nfin=1

* hi latch, NAND pair set by hx1 falling
n_hs1 hi hx1 vdd vdd pmos_rvt l=20n nfin=1
n_hs2 hi hib vdd vdd pmos_rvt l=20n nfin=1
n_hs3 hi hx1 hs vss nmos_rvt l=20n nfin=1
n_hs4 hs hib vss vss nmos_rvt l=20n nfin=1
n_hs5 hib hx2 vdd vdd pmos_rvt l=20n nfin=1
n_hs6 hib hi vdd vdd pmos_rvt l=20n nfin=1
n_hs7 hib hx2 hr vss nmos_rvt l=20n nfin=1
n_hs8 hr hi vss vss nmos_rvt l=20n nfin=1

* lo: PMOS-input StrongARM, because th_lo sits below an NMOS threshold
n_cp clkb clk vdd vdd pmos_rvt l=20n nfin=1
n_cn clkb clk vss vss nmos_rvt l=20n nfin=1
n_lt lt clkb vdd vdd pmos_rvt l=20n nfin=8   $ PMOS pair sized for the NMOS pair's current
n_l1 la vctrl lt vdd pmos_rvt l=20n nfin=8
n_l2 lb th_lo lt vdd pmos_rvt l=20n nfin=8
n_ll1 lx1 lx2 la vdd pmos_rvt l=20n nfin=4
n_ll2 lx2 lx1 lb vdd pmos_rvt l=20n nfin=4
n_ln1 lx1 lx2 vss vss nmos_rvt l=20n nfin=4   $ wide, so the latch regenerates before both sides charge
n_ln2 lx2 lx1 vss vss nmos_rvt l=20n nfin=4
n_lr1 lx1 clkb vss vss nmos_rvt l=20n nfin=1
n_lr2 lx2 clkb vss vss nmos_rvt l=20n nfin=1
n_lr3 la clkb vss vss nmos_rvt l=20n nfin=1
n_lr4 lb clkb vss vss nmos_rvt l=20n nfin=1

* lo latch, NOR pair set by lx1 rising
n_ls1 lo lx2 ls vdd pmos_rvt l=20n nfin=1
n_ls2 ls lob vdd vdd pmos_rvt l=20n nfin=1
n_ls3 lo lx2 vss vss nmos_rvt l=20n nfin=1
n_ls4 lo lob vss vss nmos_rvt l=20n nfin=1
n_ls5 lob lx1 lr vdd pmos_rvt l=20n nfin=1
n_ls6 lr lo vdd vdd pmos_rvt l=20n nfin=1
n_ls7 lob lx1 vss vss nmos_rvt l=20n nfin=1
n_ls8 lob lo vss vss nmos_rvt l=20n nfin=1

* wire loads
cw_th_hi th_hi 0 {0.15f*wire*cfac}
cw_th_lo th_lo 0 {0.15f*wire*cfac}
cw_ht ht 0 {0.15f*wire*cfac}
cw_ha ha 0 {0.15f*wire*cfac}
cw_hb hb 0 {0.15f*wire*cfac}
cw_hx1 hx1 0 {0.15f*wire*cfac}
cw_hx2 hx2 0 {0.15f*wire*cfac}
cw_hib hib 0 {0.15f*wire*cfac}
cw_hs hs 0 {0.15f*wire*cfac}
cw_hr hr 0 {0.15f*wire*cfac}
cw_clkb clkb 0 {0.15f*wire*cfac}
cw_lt lt 0 {0.15f*wire*cfac}
cw_la la 0 {0.15f*wire*cfac}
cw_lb lb 0 {0.15f*wire*cfac}
cw_lx1 lx1 0 {0.15f*wire*cfac}
cw_lx2 lx2 0 {0.15f*wire*cfac}
cw_lob lob 0 {0.15f*wire*cfac}
cw_ls ls 0 {0.15f*wire*cfac}
cw_lr lr 0 {0.15f*wire*cfac}
.ends vwin

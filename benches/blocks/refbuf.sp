* refbuf: ph0 edge against a stage output edge, both into a stage
.option noopiter
vdd vdd 0 {vdd}
vref src 0 pulse({vdd} 0 20p 15p 15p 110p 250p)
n_sp ref src vdd vdd pmos_rvt l=20n nfin=3
n_sn ref src 0 0 nmos_rvt l=20n nfin=3
c_ref ref 0 1f
xdut ref ph0 vdd 0 refbuf

* ph0 drives stage 1 as in the line; stage 2 gives a stage output edge to compare
vc vctrl 0 {vdd/2}
xbias vctrl nb pb vdd 0 rbias
xs1 ph0 l1 nb pb 0 0 vdd 0 0 0 0 vdd 0 stage
xs2 l1 l2 nb pb 0 0 vdd 0 0 0 0 vdd 0 stage
xs3 l2 l3 nb pb 0 0 vdd 0 0 0 0 vdd 0 stage
n_gp g0 ph0 vdd vdd pmos_rvt l=20n nfin=3
n_gn g0 ph0 0 0 nmos_rvt l=20n nfin=3
n_g2p g2 l2 vdd vdd pmos_rvt l=20n nfin=3
n_g2n g2 l2 0 0 nmos_rvt l=20n nfin=3
xd2 l2 k2 vdd 0 refbuf

.tran 1p 800p
.meas tran tpd_rise trig v(ref) val={vdd/2} rise=2 targ v(ph0) val={vdd/2} rise=2
.meas tran ph0_rise trig v(ph0) val={0.2*vdd} rise=2 targ v(ph0) val={0.8*vdd} rise=2
.meas tran stage_rise trig v(l2) val={0.2*vdd} rise=2 targ v(l2) val={0.8*vdd} rise=2
.control
run
echo "analysis done"
.endc

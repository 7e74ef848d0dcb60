* refbuf: ph0 edge and stage 1 delay against a stage further down, band 0 at mid window
.option noopiter
vdd vdd 0 {vdd}
vref src 0 pulse({vdd} 0 20p 15p 15p 300p 2n)
n_sp ref src vdd vdd pmos_rvt l=20n nfin=3
n_sn ref src 0 0 nmos_rvt l=20n nfin=3
c_ref ref 0 1f
vc vctrl 0 0.27
xbias vctrl nb pb vdd 0 rbias
vb band0 0 0
vb1 band1 0 0
xdut ref ph0 nb pb band1 band0 vdd 0 refbuf

* ph0 drives stage 1 as in the line, every tap loaded like a line tap
xs1 ph0 l1 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
xs2 l1 l2 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
xs3 l2 l3 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
xs4 l3 l4 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
c_l4 l4 0 1f
.subckt tapload tap vdd vss
n_gp g tap vdd vdd pmos_rvt l=20n nfin=7
n_gn g tap vss vss nmos_rvt l=20n nfin=7
n_ap a tap vdd vdd pmos_rvt l=20n nfin=4
n_an a tap vss vss nmos_rvt l=20n nfin=4
c_g g 0 0.3f
c_a a 0 0.3f
.ends tapload
xk0 ph0 vdd 0 tapload
xk1 l1 vdd 0 tapload
xk2 l2 vdd 0 tapload
xk3 l3 vdd 0 tapload
n_t1p t1 l1 vdd vdd pmos_rvt l=20n nfin=1
n_t1n t1 l1 0 0 nmos_rvt l=20n nfin=1
n_t2p t2 l2 vdd vdd pmos_rvt l=20n nfin=1
n_t2n t2 l2 0 0 nmos_rvt l=20n nfin=1
n_t3p t3 l3 vdd vdd pmos_rvt l=20n nfin=1
n_t3n t3 l3 0 0 nmos_rvt l=20n nfin=1
c_t t1 0 0.15f
c_t2 t2 0 0.15f
c_t3 t3 0 0.15f

.meas tran ph0_rise trig v(ph0) val={0.2*vdd} rise=1 targ v(ph0) val={0.8*vdd} rise=1
.meas tran l2_rise trig v(l2) val={0.2*vdd} rise=1 targ v(l2) val={0.8*vdd} rise=1
.meas tran s1_fall trig v(ph0) val={vdd/2} rise=1 targ v(l1) val={vdd/2} fall=1
.meas tran s3_fall trig v(l2) val={vdd/2} rise=1 targ v(l3) val={vdd/2} fall=1
.meas tran s1_rise trig v(ph0) val={vdd/2} fall=1 targ v(l1) val={vdd/2} rise=1
.meas tran s3_rise trig v(l2) val={vdd/2} fall=1 targ v(l3) val={vdd/2} rise=1
.meas tran ph0_edge_ps param='ph0_rise*1e12'
.meas tran stage_edge_ps param='l2_rise*1e12'
.meas tran stage1_minus_3_fall_ps param='(s1_fall-s3_fall)*1e12'
.meas tran stage1_minus_3_rise_ps param='(s1_rise-s3_rise)*1e12'
.control
tran 2p 560p
echo "analysis done"
quit
.endc

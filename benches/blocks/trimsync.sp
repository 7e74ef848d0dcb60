* trimsync: a trim change reaches q only while the stage output is low
.option noopiter
vdd vdd 0 {vdd}

* ck from an inverter: low from about 10p to 140p, high to 265p, 250 ps period
vck cks 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
n_cp ck cks vdd vdd pmos_rvt l=20n nfin=3
n_cn ck cks 0 0 nmos_rvt l=20n nfin=3

* d3 rises at 300p, while ck is low; d4 rises at 420p, while ck is high
vd4 d4s 0 pwl(0 {vdd} 420p {vdd} 435p 0)
vd3 d3s 0 pwl(0 {vdd} 300p {vdd} 315p 0)
n_d4p d4 d4s vdd vdd pmos_rvt l=20n nfin=2
n_d4n d4 d4s 0 0 nmos_rvt l=20n nfin=2
n_d3p d3 d3s vdd vdd pmos_rvt l=20n nfin=2
n_d3n d3 d3s 0 0 nmos_rvt l=20n nfin=2

xdut ck d4 d3 0 0 0 q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vdd 0 trimsync

* q loads: what one stage hangs on each trim bit (the complement inverter, and the
* pass gate PMOS and grounding NMOS of the plate, four fins each on bit 4, two on bit 3)
n_l4p s4 q4 vdd vdd pmos_rvt l=20n nfin=1
n_l4n s4 q4 0 0 nmos_rvt l=20n nfin=1
n_l4e 0 q4 0 0 nmos_rvt l=20n nfin=4
n_l4f vdd q4 vdd vdd pmos_rvt l=20n nfin=4
n_l3p s3 q3 vdd vdd pmos_rvt l=20n nfin=1
n_l3n s3 q3 0 0 nmos_rvt l=20n nfin=1
n_l3e 0 q3 0 0 nmos_rvt l=20n nfin=2
n_l3f vdd q3 vdd vdd pmos_rvt l=20n nfin=2
c_s4 s4 0 0.15f
c_s3 s3 0 0.15f

.tran 1p 700p
* q4 must wait for ck to fall near 515p; q3 must follow d3 at once
.meas tran ck_fall when v(ck)={vdd/2} fall=3
.meas tran q4_rise when v(q4)={vdd/2} rise=1
.meas tran q3_rise when v(q3)={vdd/2} rise=1
.meas tran d3_rise when v(d3)={vdd/2} rise=1
.meas tran q4_after_ck_fall_ps param='(q4_rise-ck_fall)*1e12'
.meas tran q3_after_d3_ps param='(q3_rise-d3_rise)*1e12'
.meas tran qb4_end find v(qb4) at=690p
.control
run
echo "analysis done"
quit
.endc

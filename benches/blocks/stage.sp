* stage: delay of a loaded stage at mid vctrl, band 0, trim codes 16, 0 and 31
.option noopiter
vdd vdd 0 {vdd}
vref src 0 pulse({vdd} 0 20p 15p 15p 10n 20n)
n_sp ref src vdd vdd pmos_rvt l=20n nfin=3
n_sn ref src 0 0 nmos_rvt l=20n nfin=3
c_ref ref 0 1f
xbuf ref l0 vdd 0 refbuf
vc vctrl 0 0.35
xbias vctrl nb pb vdd 0 rbias

* band and trim levels through inverters
vb1 b1in 0 {vdd}
vb0 b0in 0 {vdd}
vt4 t4in 0 0
vt3 t3in 0 {vdd}
vt2 t2in 0 {vdd}
vt1 t1in 0 {vdd}
vt0 t0in 0 {vdd}
n_b1p band1 b1in vdd vdd pmos_rvt l=20n nfin=2
n_b1n band1 b1in 0 0 nmos_rvt l=20n nfin=2
n_b0p band0 b0in vdd vdd pmos_rvt l=20n nfin=2
n_b0n band0 b0in 0 0 nmos_rvt l=20n nfin=2
n_t4p t4 t4in vdd vdd pmos_rvt l=20n nfin=2
n_t4n t4 t4in 0 0 nmos_rvt l=20n nfin=2
n_t3p t3 t3in vdd vdd pmos_rvt l=20n nfin=2
n_t3n t3 t3in 0 0 nmos_rvt l=20n nfin=2
n_t2p t2 t2in vdd vdd pmos_rvt l=20n nfin=2
n_t2n t2 t2in 0 0 nmos_rvt l=20n nfin=2
n_t1p t1 t1in vdd vdd pmos_rvt l=20n nfin=2
n_t1n t1 t1in 0 0 nmos_rvt l=20n nfin=2
n_t0p t0 t0in vdd vdd pmos_rvt l=20n nfin=2
n_t0n t0 t0in 0 0 nmos_rvt l=20n nfin=2

* three stages, each loaded like a line tap; stages 2 and 3 are measured
xs1 l0 l1 nb pb band1 band0 t4 t3 t2 t1 t0 vdd 0 stage
xs2 l1 l2 nb pb band1 band0 t4 t3 t2 t1 t0 vdd 0 stage
xs3 l2 l3 nb pb band1 band0 t4 t3 t2 t1 t0 vdd 0 stage
xs4 l3 l4 nb pb band1 band0 t4 t3 t2 t1 t0 vdd 0 stage
n_g1p g1 l1 vdd vdd pmos_rvt l=20n nfin=3
n_g1n g1 l1 0 0 nmos_rvt l=20n nfin=3
n_g2p g2 l2 vdd vdd pmos_rvt l=20n nfin=3
n_g2n g2 l2 0 0 nmos_rvt l=20n nfin=3
n_g3p g3 l3 vdd vdd pmos_rvt l=20n nfin=3
n_g3n g3 l3 0 0 nmos_rvt l=20n nfin=3
xd1 l1 k1 vdd 0 refbuf
xd2 l2 k2 vdd 0 refbuf
xd3 l3 k3 vdd 0 refbuf

.control
stop when v(l3) < 0.14
tran 1p 1n
meas tran d16 trig v(l1) val=0.35 fall=1 targ v(l3) val=0.35 fall=1
let stage_t16_ps = d16 / 2 * 1e12
print stage_t16_ps
alter vt4 dc = 0.7
tran 1p 1n
meas tran d0 trig v(l1) val=0.35 fall=1 targ v(l3) val=0.35 fall=1
let stage_t0_ps = d0 / 2 * 1e12
print stage_t0_ps
set t0 = $&stage_t0_ps
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vt4 dc = 0
tran 1p 1n
meas tran d31 trig v(l1) val=0.35 fall=1 targ v(l3) val=0.35 fall=1
let stage_t31_ps = d31 / 2 * 1e12
print stage_t31_ps
let trim_lsb_ps = (stage_t31_ps - $t0) / 31
print trim_lsb_ps
echo "analysis done"
.endc

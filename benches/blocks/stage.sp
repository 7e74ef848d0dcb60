* stage: one stage's delay at every trim code on both edges at the 4 GHz lock point, and a mismatch estimate
.option noopiter
vdd vdd 0 {vdd}

* reference through an inverter and refbuf
vref src 0 pulse({vdd} 0 20p 15p 15p 300p 2n)
n_sp ref src vdd vdd pmos_rvt l=20n nfin=3
n_sn ref src 0 0 nmos_rvt l=20n nfin=3
c_ref ref 0 1f
vc vctrl 0 0.25
xbias vctrl nb pb vdd 0 rbias
vb band0 0 0
vb1 band1 0 0
xbuf ref l0 nb pb band1 band0 vdd 0 refbuf

* trim levels through inverters: stage 3 from its own sources, the others at 16
vt4 t4in 0 0
vt3 t3in 0 {vdd}
vt2 t2in 0 {vdd}
vt1 t1in 0 {vdd}
vt0 t0in 0 {vdd}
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

* stages 1 to 4 and a dummy, every tap loaded as in the line: the gate input
* (INVx1-sized), four small inputs and the trim latch clock
xs1 l0 l1 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
xs2 l1 l2 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
xs3 l2 l3 nb pb band1 band0 t4 t3 t2 t1 t0 vdd 0 stage
xs4 l3 l4 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
xs5 l4 l5 nb pb band1 band0 vdd 0 0 0 0 vdd 0 stage
c_l5 l5 0 1f
.subckt tapload tap vdd vss
n_gp g tap vdd vdd pmos_rvt l=20n nfin=3
n_gn g tap vss vss nmos_rvt l=20n nfin=3
n_ap a tap vdd vdd pmos_rvt l=20n nfin=5
n_an a tap vss vss nmos_rvt l=20n nfin=5
c_g g 0 0.3f
c_a a 0 0.3f
.ends tapload
xk0 l0 vdd 0 tapload
xk1 l1 vdd 0 tapload
xk2 l2 vdd 0 tapload
xk3 l3 vdd 0 tapload
xk4 l4 vdd 0 tapload

.control
set num_threads=1
setplot const
let da = 0
let db = 0
let dc = 0
let tf = 0
let tr = 0
let nf = 0
let nr = 0
let mf = 0
let mr = 0
let vsup = @vdd[dc]
let half = vsup / 2

* At ff band 0 ends near 30.5 ps at the lower vwin threshold, so 4 GHz locks in band 1
if vsup > 0.72
  alter vb dc = $&vsup
end

* control voltage for 31.25 ps in stage 3 at code 16, by secant
let target = 31.25e-12
let va = 0.22
let vb = 0.28
alter vc dc = 0.22
tran 2p 560p
meas tran da trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
let const.da = da
setplot const
alter vc dc = 0.28
tran 2p 560p
meas tran db trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
let const.db = db
setplot const
let vlock = va + (target - da) * (vb - va) / (db - da)
alter vc dc = $&vlock
tran 2p 560p
meas tran dc trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
let const.dc = dc
setplot const
let vlock = vlock + (target - dc) * (vb - va) / (db - da)
alter vc dc = $&vlock
tran 2p 560p
meas tran dc trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
let const.dc = dc
setplot const
let vlock = vlock + (target - dc) * (vb - va) / (db - da)
alter vc dc = $&vlock
print vlock

* every code on stage 3, both output edges
let fall = vector(32)
let rise = vector(32)
let code = 0
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  let l4v = (1 - b4) * vsup
  let l3v = (1 - b3) * vsup
  let l2v = (1 - b2) * vsup
  let l1v = (1 - b1) * vsup
  let l0v = (1 - b0) * vsup
  alter vt4 dc = $&l4v
  alter vt3 dc = $&l3v
  alter vt2 dc = $&l2v
  alter vt1 dc = $&l1v
  alter vt0 dc = $&l0v
  tran 2p 560p
  meas tran tf trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
  let const.tf = tf
  meas tran tr trig v(l2) val=$&half fall=1 targ v(l3) val=$&half rise=1
  let const.tr = tr
  setplot const
  let fall[code] = tf * 1e12
  let rise[code] = tr * 1e12
  let code = code + 1
end
print fall rise
let steps_fall = fall[1,31] - fall[0,30]
let steps_rise = rise[1,31] - rise[0,30]
let mf = vecmax(steps_fall)
let mr = vecmax(steps_rise)
let trim_step_max_ps = (mf + mr + abs(mf - mr)) / 2
let mf = vecmin(steps_fall)
let mr = vecmin(steps_rise)
let trim_step_min_ps = (mf + mr - abs(mf - mr)) / 2
let mf = fall[16] - fall[0]
let mr = rise[16] - rise[0]
let trim_below_mid_ps = (mf + mr - abs(mf - mr)) / 2
let mf = fall[31] - fall[16]
let mr = rise[31] - rise[16]
let trim_above_mid_ps = (mf + mr - abs(mf - mr)) / 2
print trim_step_max_ps trim_step_min_ps trim_below_mid_ps trim_above_mid_ps

* Mismatch: every device of stage 3 gets delvtrand = 20 mV/sqrt(nfin) times a
* normal draw (setseed 1 to 6). The spread of its delay is a quick estimate only.
alter vt4 dc = 0
alter vt3 dc = $&vsup
alter vt2 dc = $&vsup
alter vt1 dc = $&vsup
alter vt0 dc = $&vsup
tran 2p 560p
meas tran nf trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
let const.nf = nf
meas tran nr trig v(l2) val=$&half fall=1 targ v(l3) val=$&half rise=1
let const.nr = nr
setplot const
let seeds = 6
let mfall = vector(seeds)
let mrise = vector(seeds)
let seed = 0
while seed < seeds
  let rnd = seed + 1
  setseed $&rnd
  let draw = sgauss(0) * 0.00577
  alter @n.xs3.n_ps[delvtrand] = $&draw
  let draw = sgauss(0) * 0.00816
  alter @n.xs3.n_pi[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01000
  alter @n.xs3.n_ni[delvtrand] = $&draw
  let draw = sgauss(0) * 0.00816
  alter @n.xs3.n_ns[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_u0p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_u0n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p0n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p0p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_g0[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c0p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c0n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_u1p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_u1n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p1n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p1p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_g1[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c1p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c1n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_u2p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_u2n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p2n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p2p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_g2[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c2p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c2n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01414
  alter @n.xs3.n_u3p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01414
  alter @n.xs3.n_u3n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p3n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p3p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_g3[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c3p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c3n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01414
  alter @n.xs3.n_u4p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01414
  alter @n.xs3.n_u4n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p4n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_p4p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_g4[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c4p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_c4n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_i0p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_i0n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01414
  alter @n.xs3.n_b0[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_b0p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_b0n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_i1p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_i1n[delvtrand] = $&draw
  let draw = sgauss(0) * 0.01000
  alter @n.xs3.n_b1[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_b1p[delvtrand] = $&draw
  let draw = sgauss(0) * 0.02000
  alter @n.xs3.n_b1n[delvtrand] = $&draw
  tran 2p 560p
  meas tran mf trig v(l2) val=$&half rise=1 targ v(l3) val=$&half fall=1
  let const.mf = mf
  meas tran mr trig v(l2) val=$&half fall=1 targ v(l3) val=$&half rise=1
  let const.mr = mr
  setplot const
  let mfall[seed] = (mf - nf) * 1e12
  let mrise[seed] = (mr - nr) * 1e12
  let seed = seed + 1
end
print mfall mrise
let stage_sigma_fall_ps = sqrt(mean(mfall * mfall))
let stage_sigma_rise_ps = sqrt(mean(mrise * mrise))
print stage_sigma_fall_ps stage_sigma_rise_ps
echo "analysis done"
.endc

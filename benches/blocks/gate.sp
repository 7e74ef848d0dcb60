* gate: glitch-free clock gate with en swept across the ck period
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
von von 0 {vdd}

* stage-like clock, a starved inverter as in the line
vsrc src 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
rsrc src ckin 200
cw_ckin ckin 0 1f
n_drv_sp drv_sp drv_pb vdd vdd pmos_rvt l=40n nfin=3
n_drv_p ck ckin drv_sp vdd pmos_rvt l=20n nfin=2
n_drv_n ck ckin drv_sn 0 nmos_rvt l=20n nfin=2
n_drv_sn drv_sn drv_nb 0 0 nmos_rvt l=40n nfin=2
vpb drv_pb 0 {vdd-0.55}
vnb drv_nb 0 0.55
cnext ck 0 0.6f

* en moves 5 ps against ck every 505 ps, so 48 toggles each way cover the period
ven ensrc 0 pulse({vdd} 0 1n 20p 20p 252.5p 505p)
ren ensrc enin 200
cw_enin enin 0 1f
n_en_p en enin vdd vdd pmos_rvt l=20n nfin=1
n_en_n en enin 0 0 nmos_rvt l=20n nfin=1

* gate under test and a copy held on
xdut ck en q vdut 0 gate
xon ck vdd qon von 0 gate

* next stage, the first inverter of spine
n_ld_p qb q vdd vdd pmos_rvt l=20n nfin=14
n_ld_n qb q 0 0 nmos_rvt l=20n nfin=9
n_lo_p qonb qon vdd vdd pmos_rvt l=20n nfin=14
n_lo_n qonb qon 0 0 nmos_rvt l=20n nfin=9
cw_qb qb 0 0.3f
cw_qonb qonb 0 0.3f

* ck input capacitance from the charge of one rising edge
vcap capsrc 0 pulse(0 {vdd} 100p 20p 20p 200p 500p)
rcap capsrc ckc 1k
xcap ckc vdd qc vdd 0 gate

* uic skips the operating point, whose gmin stepping can stop on a singular matrix with the latches
.tran 2p 25.3n uic

.control
run
let vsupply = v(vdd)[0]
let mid = vsupply/2

* delays on the copy held on
meas tran ck_up when v(ck)=$&mid rise=1 td=2n > /dev/null
meas tran q_up when v(qon)=$&mid rise=1 td=$&ck_up > /dev/null
meas tran ck_down when v(ck)=$&mid fall=1 td=2n > /dev/null
meas tran q_down when v(qon)=$&mid fall=1 td=$&ck_down > /dev/null
meas tran ck_lo when v(ck)=$&vsupply*0.2 rise=1 td=2n > /dev/null
meas tran ck_hi when v(ck)=$&vsupply*0.8 rise=1 td=2n > /dev/null
let tck_q_rise_ps = 1e12*(q_up - ck_up)
let tck_q_fall_ps = 1e12*(q_down - ck_down)
let ck_slew_ps = 1e12*(ck_hi - ck_lo)

* power of the gate held on, ck input charge
meas tran i_on avg i(von) from=2n to=25n > /dev/null
meas tran q_cap integ i(vcap) from=90p to=300p > /dev/null
let gate_power_uw = -1e6*i_on*vsupply
let ck_cap_ff = -1e15*q_cap/vsupply
print tck_q_rise_ps tck_q_fall_ps ck_slew_ps gate_power_uw ck_cap_ff

* shortest pulse on q while en sweeps
set wr_singlescale
set wr_vecnames
wrdata gate_q.txt v(q)
shell python3 $ROOT/benches/pulses.py gate_q.txt --period 250e-12 --supply $&vsupply --start 1e-9 --min-pulses 40
echo "analysis done"
.endc

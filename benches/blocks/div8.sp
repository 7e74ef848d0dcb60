* div8: divides a 4.81 GHz clock from a real edge, starting from power-up with no reset
vdd vdd 0 pwl(0 0 100p {vdd})
vsrc src 0 pulse(0 {vdd} 0.3n 20p 20p 84p 207.9p)
n_sp drv src vdd vdd pmos_rvt l=20n nfin=4
n_sn drv src 0 0 nmos_rvt l=20n nfin=3
n_ip in drv vdd vdd pmos_rvt l=20n nfin=4
n_in in drv 0 0 nmos_rvt l=20n nfin=3
xdiv in out vdd 0 div8
cl out 0 5f
.tran 2p 16n uic
.meas tran span trig v(out) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=8
.meas tran ratio param='span/5/207.9e-12'
.meas tran out_period_ps param='span/5*1e12'
.control
run
echo "analysis done"
quit
.endc

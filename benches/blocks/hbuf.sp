* hbuf: delay and edges of the three buffers at 4.8 GHz into the sampler inputs and div8
vdd vdd 0 pwl(0 0 100p {vdd})
vsrc src 0 pulse(0 {vdd} 0.5n 20p 20p 84p 208.3p)
n_sp drv src vdd vdd pmos_rvt l=20n nfin=4
n_sn drv src 0 0 nmos_rvt l=20n nfin=3
n_ip in drv vdd vdd pmos_rvt l=20n nfin=4
n_in in drv 0 0 nmos_rvt l=20n nfin=3
xbuf in outa outb outd vdd 0 hbuf
n_lda 0 outa 0 0 nmos_slvt l=20n nfin=2
n_ldb 0 outb 0 0 nmos_slvt l=20n nfin=2
cwa outa 0 {1f*wire*cfac}
cwb outb 0 {1f*wire*cfac}
xdiv outd clk_cal vdd 0 div8
clc clk_cal 0 {5f*wire*cfac}
.tran 2p 3n uic
.meas tran tpd_a trig v(in) val={vdd/2} rise=8 targ v(outa) val={vdd/2} rise=8
.meas tran tpd_b trig v(in) val={vdd/2} rise=8 targ v(outb) val={vdd/2} rise=8
.meas tran tpd_d trig v(in) val={vdd/2} rise=8 targ v(outd) val={vdd/2} rise=8
.meas tran rise_a trig v(outa) val={0.2*vdd} rise=8 targ v(outa) val={0.8*vdd} rise=8
.meas tran fall_a trig v(outa) val={0.8*vdd} fall=8 targ v(outa) val={0.2*vdd} fall=8
.meas tran swing_a pp v(outa) from=2n to=3n
.control
run
echo "analysis done"
.endc

* vwin: trip points of hi and lo against a slow vctrl ramp
.option noopiter
vdd vdd 0 {vdd}

* clk_cal at 500 MHz through an inverter
vck cks 0 pulse({vdd} 0 0 30p 30p 970p 2n)
n_cp clk cks vdd vdd pmos_rvt l=20n nfin=3
n_cn clk cks 0 0 nmos_rvt l=20n nfin=3

* vctrl ramps over the supply in 140 ns, through the pump's output resistance
vramp vr 0 pwl(0 0 140n {vdd})
rsrc vr vctrl 10k
cctrl vctrl 0 100f

xdut vctrl clk hi lo vdd 0 vwin
n_hp hk hi vdd vdd pmos_rvt l=20n nfin=3
n_hn hk hi 0 0 nmos_rvt l=20n nfin=3
n_lp lk lo vdd vdd pmos_rvt l=20n nfin=3
n_ln lk lo 0 0 nmos_rvt l=20n nfin=3

.tran 10p 140n
.meas tran t_hi when v(hi)={vdd/2} rise=1
.meas tran t_lo when v(lo)={vdd/2} fall=1
.meas tran trip_hi_v find v(vctrl) at=t_hi
.meas tran trip_lo_v find v(vctrl) at=t_lo
.meas tran th_hi_v find v(xdut.th_hi) at=1n
.meas tran th_lo_v find v(xdut.th_lo) at=1n
.control
run
echo "analysis done"
.endc

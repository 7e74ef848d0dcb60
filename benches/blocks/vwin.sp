* vwin: trip points of hi and lo against slow vctrl ramps
.option noopiter
vdd vdd 0 {vdd}

* clk_cal at 500 MHz through an inverter
vck cks 0 pulse({vdd} 0 0 30p 30p 970p 2n)
n_cp clk cks vdd vdd pmos_rvt l=20n nfin=3
n_cn clk cks 0 0 nmos_rvt l=20n nfin=3
c_clk clk 0 1f

* vctrl climbs slowly through the upper threshold, then falls through the lower one.
* The latches start undecided, so the first nanosecond is not measured.
vramp vr 0 pwl(0 {0.80*vdd} 20n {0.90*vdd} 21n {0.20*vdd} 41n {0.10*vdd})
rsrc vr vctrl 10k
cctrl vctrl 0 100f

xdut vctrl clk hi lo vdd 0 vwin
n_hp hk hi vdd vdd pmos_rvt l=20n nfin=3
n_hn hk hi 0 0 nmos_rvt l=20n nfin=3
n_lp lk lo vdd vdd pmos_rvt l=20n nfin=3
n_ln lk lo 0 0 nmos_rvt l=20n nfin=3
c_hk hk 0 1f
c_lk lk 0 1f

.tran 2p 41n
.meas tran trip_hi_v find v(vctrl) when v(hi)={vdd/2} rise=1 td=1n
.meas tran trip_lo_v find v(vctrl) when v(lo)={vdd/2} rise=1 td=1n
.meas tran th_hi_v find v(xdut.th_hi) at=1n
.meas tran th_lo_v find v(xdut.th_lo) at=1n
.control
run
echo "analysis done"
quit
.endc

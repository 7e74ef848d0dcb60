* rbias: starving currents of one stage against vctrl, NMOS and PMOS side
.option noopiter
vdd vdd 0 {vdd}
vc vctrl 0 0.35
xdut vctrl nb pb vdd 0 rbias

* the stage starving devices, drains held at mid-rail by probes
vpn dn 0 {vdd/2}
vpp dp 0 {vdd/2}
n_ns dn nb 0 0 nmos_rvt l=40n nfin=6
n_ps dp pb vdd vdd pmos_rvt l=40n nfin=12

.dc vc 0 {vdd} 5m
.meas dc in_lo_ua find par('-i(vpn)*1e6') at={0.15*vdd}
.meas dc ip_lo_ua find par('i(vpp)*1e6') at={0.15*vdd}
.meas dc in_hi_ua find par('-i(vpn)*1e6') at={0.85*vdd}
.meas dc ip_hi_ua find par('i(vpp)*1e6') at={0.85*vdd}
.meas dc mismatch_max_pct max par('100*abs(i(vpn)+i(vpp))/i(vpp)') from={0.15*vdd} to={0.85*vdd}
.meas dc ratio_hi_lo param='in_hi_ua/in_lo_ua'
.control
run
echo "analysis done"
quit
.endc

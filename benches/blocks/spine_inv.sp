* spine_inv: odd phase spine into four lane taps, driven by a gate at 4 GHz, against spine
vdd vdd 0 {vdd}
vspine vspine 0 {vdd}

* stage-like clock, a starved inverter as in the line
vsrc src 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
rsrc src ckin 200
cw_ckin ckin 0 {1f*wire*cfac}
n_drv_sp drv_sp drv_pb vdd vdd pmos_rvt l=40n nfin=3
n_drv_p ck ckin drv_sp vdd pmos_rvt l=20n nfin=2
n_drv_n ck ckin drv_sn 0 nmos_rvt l=20n nfin=2
n_drv_sn drv_sn drv_nb 0 0 nmos_rvt l=40n nfin=2
vpb drv_pb 0 {vdd-0.55}
vnb drv_nb 0 0.55
cnext ck 0 {0.6f*wire*cfac}

* gate held on, then the spine with its own supply
xgate ck vdd in vdd 0 gate
xdut in tap1 tap2 tap3 tap4 vspine 0 spine_inv
cw_in in 0 {0.15f*wire*cfac}

* even spine on the same clock, for the delay difference
xgate_even ck vdd in_even vdd 0 gate
xeven in_even even1 even2 even3 even4 vdd 0 spine
cw_in_even in_even 0 {0.15f*wire*cfac}

* uic skips the operating point, whose gmin stepping can stop on a singular matrix with the latches
.tran 1p 2.1n uic

.control
run
let vsupply = v(vdd)[0]
let mid = vsupply/2
let low = 0.2*vsupply
let high = 0.8*vsupply

* rising taps
meas tran in_up when v(in)=$&mid fall=1 td=1n > /dev/null
meas tran t1_up when v(tap1)=$&mid rise=1 td=$&in_up > /dev/null
meas tran t4_up when v(tap4)=$&mid rise=1 td=$&in_up > /dev/null
meas tran t1_up_lo when v(tap1)=$&low rise=1 td=$&in_up > /dev/null
meas tran t1_up_hi when v(tap1)=$&high rise=1 td=$&in_up > /dev/null
meas tran t4_up_lo when v(tap4)=$&low rise=1 td=$&in_up > /dev/null
meas tran t4_up_hi when v(tap4)=$&high rise=1 td=$&in_up > /dev/null

* falling taps
meas tran in_down when v(in)=$&mid rise=1 td=1n > /dev/null
meas tran t1_down when v(tap1)=$&mid fall=1 td=$&in_down > /dev/null
meas tran t4_down when v(tap4)=$&mid fall=1 td=$&in_down > /dev/null
meas tran t1_down_hi when v(tap1)=$&high fall=1 td=$&in_down > /dev/null
meas tran t1_down_lo when v(tap1)=$&low fall=1 td=$&in_down > /dev/null
meas tran t4_down_hi when v(tap4)=$&high fall=1 td=$&in_down > /dev/null
meas tran t4_down_lo when v(tap4)=$&low fall=1 td=$&in_down > /dev/null

* even spine
meas tran even_in_up when v(in_even)=$&mid rise=1 td=1n > /dev/null
meas tran even_up when v(even4)=$&mid rise=1 td=$&even_in_up > /dev/null
meas tran even_in_down when v(in_even)=$&mid fall=1 td=1n > /dev/null
meas tran even_down when v(even4)=$&mid fall=1 td=$&even_in_down > /dev/null

* power over four periods
meas tran i_spine avg i(vspine) from=1n to=2n > /dev/null

let delay_tap1_rise_ps = 1e12*(t1_up - in_up)
let delay_tap1_fall_ps = 1e12*(t1_down - in_down)
let delay_tap4_rise_ps = 1e12*(t4_up - in_up)
let delay_tap4_fall_ps = 1e12*(t4_down - in_down)
let slew_tap1_rise_ps = 1e12*(t1_up_hi - t1_up_lo)
let slew_tap1_fall_ps = 1e12*(t1_down_lo - t1_down_hi)
let slew_tap4_rise_ps = 1e12*(t4_up_hi - t4_up_lo)
let slew_tap4_fall_ps = 1e12*(t4_down_lo - t4_down_hi)
let dcd_ps = delay_tap4_fall_ps - delay_tap4_rise_ps
let odd_minus_even_ps = 0.5e12*(t4_up - in_up + t4_down - in_down - even_up + even_in_up - even_down + even_in_down)
let power_uw = -1e6*i_spine*vsupply
print delay_tap1_rise_ps delay_tap1_fall_ps delay_tap4_rise_ps delay_tap4_fall_ps
print slew_tap1_rise_ps slew_tap1_fall_ps slew_tap4_rise_ps slew_tap4_fall_ps dcd_ps power_uw
print odd_minus_even_ps
echo "analysis done"
.endc

* hdac: fine output current at five codes into the helper's fine mirror
.option reltol=1e-4 abstol=1e-14
* The transient starts from the operating point with the supply up, because the
* reference filter would take microseconds to settle from a ramp. rshunt lets
* gmin stepping through the idle elements' stack nodes at -40 C.
vdd vdd 0 {vdd}
.options rshunt=1e10
* codes through a logic output's resistance, because ideal 20 ps steps stop the transient at 15 ns
vc8 s8 0 pwl(0 0 30n 0 30.02n {vdd})
rc8 s8 code8 1k
cw_code8 code8 0 {1f*wire*cfac}
vc7 s7 0 pwl(0 0 30n 0 30.02n {vdd})
rc7 s7 code7 1k
cw_code7 code7 0 {1f*wire*cfac}
vc6 s6 0 pwl(0 0 25n 0 25.02n {vdd})
rc6 s6 code6 1k
cw_code6 code6 0 {1f*wire*cfac}
vc5 s5 0 pwl(0 0 20n 0 20.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd})
rc5 s5 code5 1k
cw_code5 code5 0 {1f*wire*cfac}
vc4 s4 0 pwl(0 0 20n 0 20.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd})
rc4 s4 code4 1k
cw_code4 code4 0 {1f*wire*cfac}
vc3 s3 0 pwl(0 0 20n 0 20.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd})
rc3 s3 code3 1k
cw_code3 code3 0 {1f*wire*cfac}
vc2 s2 0 pwl(0 0 20n 0 20.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd})
rc2 s2 code2 1k
cw_code2 code2 0 {1f*wire*cfac}
vc1 s1 0 pwl(0 0 20n 0 20.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd})
rc1 s1 code1 1k
cw_code1 code1 0 {1f*wire*cfac}
vc0 s0 0 pwl(0 0 15n 0 15.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd})
rc0 s0 code0 1k
cw_code0 code0 0 {1f*wire*cfac}
xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd 0 hdac
vprobe ifine load 0
xosc 0 0 0 0 ibias load 0 parked vdd 0 helper
.tran 5p 35n
.meas tran i0 find i(vprobe) at=14.9n
.meas tran i1 find i(vprobe) at=19.9n
.meas tran i63 find i(vprobe) at=24.9n
.meas tran i64 find i(vprobe) at=29.9n
.meas tran i511 find i(vprobe) at=34.9n
.meas tran i_code0_ua param='i0*1e6'
.meas tran i_code1_ua param='i1*1e6'
.meas tran i_code63_ua param='i63*1e6'
.meas tran i_code64_ua param='i64*1e6'
.meas tran i_code511_ua param='i511*1e6'
.meas tran step_0_1_na param='(i1-i0)*1e9'
.meas tran step_63_64_na param='(i64-i63)*1e9'
.control
run
echo "analysis done"
quit
.endc

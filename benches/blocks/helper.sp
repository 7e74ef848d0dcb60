* helper: ring at band 8 and code 256 through its buffers, then parked by en
* The transient starts from the operating point with the supply up and the ring held,
* because the hdac's reference filter would take microseconds to settle from a ramp.
vdd vdd 0 {vdd}
.options rshunt=1e10
ven en_src 0 pwl(0 0 1n 0 1.02n {vdd} 9n {vdd} 9.02n 0)
ren en_src en 1k
vb3 band3 0 {vdd}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vc8 code8 0 {vdd}
vc7 code7 0 0
vc6 code6 0 0
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd 0 hdac
xosc band3 band2 band1 band0 ibias ifine en hclk vdd 0 helper
xbuf hclk outa outb outd vdd 0 hbuf
xdiv outd clk_cal vdd 0 div8
n_lda 0 outa 0 0 nmos_slvt l=20n nfin=2
n_ldb 0 outb 0 0 nmos_slvt l=20n nfin=2
cwa outa 0 {1f*wire*cfac}
cwb outb 0 {1f*wire*cfac}
clc clk_cal 0 {5f*wire*cfac}
.tran 4p 11n
.meas tran period trig v(hclk) val={vdd/2} rise=10 targ v(hclk) val={vdd/2} rise=30
.meas tran f_ghz param='20/period*1e-9'
.meas tran iavg avg i(vdd) from=4n to=8n
.meas tran power_uw param='-iavg*vdd*1e6'
.meas tran out_parked_v find v(hclk) at=10.9n
.meas tran outa_parked_v find v(outa) at=10.9n
.control
run
echo "analysis done"
quit
.endc

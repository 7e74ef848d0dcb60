* refbuf: reference buffer delay and edge into a stage-like load
vdd vdd 0 {vdd}
vref src 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
rsrc src ref 50
xdut ref ph0 vdd 0 refbuf
cload ph0 0 0.6f
.tran 0.5p 1.5n
.meas tran tpd_rise trig v(ref) val={vdd/2} rise=3 targ v(ph0) val={vdd/2} rise=3
.meas tran tpd_fall trig v(ref) val={vdd/2} fall=3 targ v(ph0) val={vdd/2} fall=3
.control
run
echo "analysis done"
.endc

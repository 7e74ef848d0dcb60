* reference buffer in front of the line
.subckt refbuf in out vdd vss

n_p1 mid in vdd vdd pmos_rvt l=20n nfin=1   $ one-fin input, also the dummy tap load in line.sp
n_n1 mid in vss vss nmos_rvt l=20n nfin=1
n_p2 out mid vdd vdd pmos_rvt l=20n nfin=2
n_n2 out mid vss vss nmos_rvt l=20n nfin=2

* wire loads, out included because a dummy copy in line.sp has nothing else on it
cw_mid mid 0 {0.15f*wire*cfac}
cw_out out 0 {0.15f*wire*cfac}
.ends refbuf

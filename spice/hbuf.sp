* helper buffers to the samplers and the divider
.subckt hbuf in outa outb outd vdd vss

* sampler A
n_a1p ma in vdd vdd pmos_rvt l=20n nfin=2
n_a1n ma in vss vss nmos_rvt l=20n nfin=2
n_a2p outa ma vdd vdd pmos_rvt l=20n nfin=3
n_a2n outa ma vss vss nmos_rvt l=20n nfin=2

* sampler B
n_b1p mb in vdd vdd pmos_rvt l=20n nfin=2
n_b1n mb in vss vss nmos_rvt l=20n nfin=2
n_b2p outb mb vdd vdd pmos_rvt l=20n nfin=3
n_b2n outb mb vss vss nmos_rvt l=20n nfin=2

* divider
n_d1p md in vdd vdd pmos_rvt l=20n nfin=2
n_d1n md in vss vss nmos_rvt l=20n nfin=2
n_d2p outd md vdd vdd pmos_rvt l=20n nfin=3
n_d2n outd md vss vss nmos_rvt l=20n nfin=2

* wire loads
cw_ma ma 0 {0.15f*wire*cfac}
cw_mb mb 0 {0.15f*wire*cfac}
cw_md md 0 {0.15f*wire*cfac}
.ends hbuf

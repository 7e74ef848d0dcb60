* reference buffer: an inverter into a replica stage, so ph0 leaves with a stage edge
.subckt refbuf in out nb pb band1 band0 vdd vss

n_ip x in vdd vdd pmos_rvt l=20n nfin=4   $ twice INVxp67, for the stage input
n_in x in vss vss nmos_rvt l=20n nfin=4

* replica of a line stage on the line's bias and band, trim held at 16
xrep x out nb pb band1 band0 vdd vss vss vss vss vdd vss stage

* stands for the trim latch clock input that every line tap carries
n_kp k out vdd vdd pmos_rvt l=20n nfin=1
n_kn k out vss vss nmos_rvt l=20n nfin=1

cw_x x 0 {0.15f*wire*cfac}
cw_k k 0 {0.15f*wire*cfac}
.ends refbuf

* reference buffer: an inverter into a replica stage, so ph0 leaves with a stage edge
.subckt refbuf in out nb pb band1 band0 vdd vss

n_ip x in vdd vdd pmos_rvt l=20n nfin=4   $ twice INVxp67, for the stage input
n_in x in vss vss nmos_rvt l=20n nfin=4

* In lock ph0 lines up with l8, so the replica would kick nb and pb in stage 8's time
* slot. It takes the bias through an RC of its own instead. A 10 fF cap did worse
* than none, because the replica's own kick then bent ph0's edge. With 20 kOhm the
* replica's bias was still 70 mV off 1 ns after power-up at ss, 125 C.
* The nb side's cap goes to vdd and the pb side's to vss, so that after power-up the
* replica starts unstarved. The other way round it gave no ph0 edge for 700 ps.
r_nb nb nbr {2k*rfac}
c_nb nbr vdd {20f*cfac}
r_pb pb pbr {2k*rfac}
c_pb pbr vss {20f*cfac}

* replica of a line stage on the line's bias and band, trim held at 16
xrep x out nbr pbr band1 band0 vdd vss vss vss vss vdd vss stage

* stands for the trim latch clock input that every line tap carries
n_kp k out vdd vdd pmos_rvt l=20n nfin=1
n_kn k out vss vss nmos_rvt l=20n nfin=1

cw_x x 0 {0.15f*wire*cfac}
cw_k k 0 {0.15f*wire*cfac}
cw_nbr nbr 0 {0.15f*wire*cfac}
cw_pbr pbr 0 {0.15f*wire*cfac}
.ends refbuf

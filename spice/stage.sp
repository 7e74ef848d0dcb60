* current-starved delay stage
.subckt stage in out nb pb band1 band0 trim4 trim3 trim2 trim1 trim0 vdd vss

* starved inverter
n_ps sp pb vdd vdd pmos_rvt l=40n nfin=12  $ long and wide against flicker and mismatch
n_pi out in sp vdd pmos_lvt l=20n nfin=6   $ low-Vt switches keep the fast band in reach at ss
n_ni out in sn vss nmos_lvt l=20n nfin=4   $ half the PMOS switch fins left falling edges 13 % slower than rising
n_ns sn nb vss vss nmos_rvt l=40n nfin=6   $ long and wide against flicker and mismatch

* band load
* A set band bit grounds its cap's bottom plate. While the bit is clear a pass gate
* ties the plate to out. A floating plate kept charge from one edge to the next and
* stopped the operating point at -40 C.
n_i0p bb0 band0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n bb0 band0 vss vss nmos_rvt l=20n nfin=1
c_b0 out yb0 {1.0f*cfac}   $ with c_b1, about 1.3x more load a band step
n_b0 yb0 band0 vss vss nmos_rvt l=20n nfin=2   $ switch RC well under a stage delay
n_b0p yb0 band0 out vdd pmos_rvt l=20n nfin=1
n_b0n yb0 bb0 out vss nmos_rvt l=20n nfin=1
n_i1p bb1 band1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n bb1 band1 vss vss nmos_rvt l=20n nfin=1
c_b1 out yb1 {2.3f*cfac}
n_b1 yb1 band1 vss vss nmos_rvt l=20n nfin=4   $ switch RC well under a stage delay
n_b1p yb1 band1 out vdd pmos_rvt l=20n nfin=1
n_b1n yb1 bb1 out vss nmos_rvt l=20n nfin=1

* trim load
* Each trim cap hangs between out and a node that follows out while its bit is clear
* and sits at vss while the bit is set, so a higher code gives a longer delay. Every
* node stays driven, because MOS varactors and gate stacks upset the operating point.
n_ep e in vdd vdd pmos_rvt l=20n nfin=1
n_en e in vss vss nmos_rvt l=20n nfin=1
n_fp f e vdd vdd pmos_rvt l=20n nfin=2
n_fn f e vss vss nmos_rvt l=20n nfin=2

* trim bit 4
n_t4a st4 trim4 vdd vdd pmos_rvt l=20n nfin=1
n_t4b st4 trim4 vss vss nmos_rvt l=20n nfin=1
n_t4c yt4 f st4 vdd pmos_rvt l=20n nfin=1
n_t4d yt4 f vss vss nmos_rvt l=20n nfin=1
n_t4e yt4 trim4 vss vss nmos_rvt l=20n nfin=1
c_t4 out yt4 {0.384f*cfac}   $ binary, 24 aF for bit 0

* trim bit 3
n_t3a st3 trim3 vdd vdd pmos_rvt l=20n nfin=1
n_t3b st3 trim3 vss vss nmos_rvt l=20n nfin=1
n_t3c yt3 f st3 vdd pmos_rvt l=20n nfin=1
n_t3d yt3 f vss vss nmos_rvt l=20n nfin=1
n_t3e yt3 trim3 vss vss nmos_rvt l=20n nfin=1
c_t3 out yt3 {0.192f*cfac}

* trim bit 2
n_t2a st2 trim2 vdd vdd pmos_rvt l=20n nfin=1
n_t2b st2 trim2 vss vss nmos_rvt l=20n nfin=1
n_t2c yt2 f st2 vdd pmos_rvt l=20n nfin=1
n_t2d yt2 f vss vss nmos_rvt l=20n nfin=1
n_t2e yt2 trim2 vss vss nmos_rvt l=20n nfin=1
c_t2 out yt2 {0.096f*cfac}

* trim bit 1
n_t1a st1 trim1 vdd vdd pmos_rvt l=20n nfin=1
n_t1b st1 trim1 vss vss nmos_rvt l=20n nfin=1
n_t1c yt1 f st1 vdd pmos_rvt l=20n nfin=1
n_t1d yt1 f vss vss nmos_rvt l=20n nfin=1
n_t1e yt1 trim1 vss vss nmos_rvt l=20n nfin=1
c_t1 out yt1 {0.048f*cfac}

* trim bit 0
n_t0a st0 trim0 vdd vdd pmos_rvt l=20n nfin=1
n_t0b st0 trim0 vss vss nmos_rvt l=20n nfin=1
n_t0c yt0 f st0 vdd pmos_rvt l=20n nfin=1
n_t0d yt0 f vss vss nmos_rvt l=20n nfin=1
n_t0e yt0 trim0 vss vss nmos_rvt l=20n nfin=1
c_t0 out yt0 {0.024f*cfac}

* wire loads
cw_sp sp 0 {0.15f*wire*cfac}
cw_sn sn 0 {0.15f*wire*cfac}
cw_yb0 yb0 0 {0.15f*wire*cfac}
cw_yb1 yb1 0 {0.15f*wire*cfac}
cw_bb0 bb0 0 {0.15f*wire*cfac}
cw_bb1 bb1 0 {0.15f*wire*cfac}
cw_e e 0 {0.15f*wire*cfac}
cw_f f 0 {0.15f*wire*cfac}
cw_st4 st4 0 {0.15f*wire*cfac}
cw_yt4 yt4 0 {0.15f*wire*cfac}
cw_st3 st3 0 {0.15f*wire*cfac}
cw_yt3 yt3 0 {0.15f*wire*cfac}
cw_st2 st2 0 {0.15f*wire*cfac}
cw_yt2 yt2 0 {0.15f*wire*cfac}
cw_st1 st1 0 {0.15f*wire*cfac}
cw_yt1 yt1 0 {0.15f*wire*cfac}
cw_st0 st0 0 {0.15f*wire*cfac}
cw_yt0 yt0 0 {0.15f*wire*cfac}
.ends stage

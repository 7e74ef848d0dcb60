* current-starved delay stage with switched band load and 5-bit trim
.subckt stage in out nb pb band1 band0 trim4 trim3 trim2 trim1 trim0 vdd vss

* starved inverter
n_ps sp pb vdd vdd pmos_rvt l=40n nfin=40  $ 10/3 of the rbias replica: twice the current at the same vctrl halves the mismatch share of the starving pair
n_pi out in sp vdd pmos_lvt l=20n nfin=14  $ low-Vt switches keep the fast band in reach at ss
n_ni out in sn vss nmos_lvt l=20n nfin=12  $ with 2 fins fewer, falling edges ran 10 % slow at 125 C
n_ns sn nb vss vss nmos_rvt l=40n nfin=20  $ 10/3 of the rbias replica, like the PMOS

* band load
* A set band bit grounds its cap's bottom plate. While the bit is clear a pass gate
* ties the plate to out. A floating plate kept charge from one edge to the next and
* stopped the operating point at -40 C.
n_i0p bb0 band0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n bb0 band0 vss vss nmos_rvt l=20n nfin=1
c_b0 out yb0 {2.0f*cfac}   $ with c_b1, about 1.3x more load a band step
n_b0 yb0 band0 vss vss nmos_rvt l=20n nfin=4   $ switch RC well under a stage delay
n_b0p yb0 band0 out vdd pmos_rvt l=20n nfin=2
n_b0n yb0 bb0 out vss nmos_rvt l=20n nfin=2
n_i1p bb1 band1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n bb1 band1 vss vss nmos_rvt l=20n nfin=1
c_b1 out yb1 {4.6f*cfac}
n_b1 yb1 band1 vss vss nmos_rvt l=20n nfin=8   $ switch RC well under a stage delay
n_b1p yb1 band1 out vdd pmos_rvt l=20n nfin=2
n_b1n yb1 bb1 out vss nmos_rvt l=20n nfin=2

* trim load
* Each trim cap hangs between out and a plate. A set bit grounds the plate, so the cap
* loads out. A clear bit ties the plate to its own inverter from in, which swings the
* plate the way out is going before out gets there, so the cap gives charge back
* instead of taking it. A higher code is therefore a longer delay, and mid-scale costs
* about one LSB of load. Each bit has its own plate driver: a shared one made every
* bit's kick depend on how many others were clear, and the LSB went negative. The
* drivers never change with the code, so the trim never reaches back into the stage
* before. Plates change only while out is low (trimsync), when both ends sit at vss.
* How much charge a plate gives back depends on when it swings, so bits 3 and 4 are
* exact 2x and 4x copies of bit 2 (devices, cap and wire loads), which keeps their
* weights binary at every corner. Bits 0 and 1 use bit 2's cell with smaller caps.

* trim bit 4
n_c4p tb4 trim4 vdd vdd pmos_rvt l=20n nfin=1
n_c4n tb4 trim4 vss vss nmos_rvt l=20n nfin=1
n_u4p u4 in vdd vdd pmos_lvt l=20n nfin=8
n_u4n u4 in vss vss nmos_lvt l=20n nfin=8
n_p4n u4 tb4 w4 vss nmos_rvt l=20n nfin=8
n_p4p u4 trim4 w4 vdd pmos_rvt l=20n nfin=8
n_g4 w4 trim4 vss vss nmos_rvt l=20n nfin=8
c_t4 out w4 {0.708f*cfac}
c_pu4 u4 0 {0.45f*wire*cfac}   $ wire loads of the three copies it stands for
c_pw4 w4 0 {0.45f*wire*cfac}

* trim bit 3
n_c3p tb3 trim3 vdd vdd pmos_rvt l=20n nfin=1
n_c3n tb3 trim3 vss vss nmos_rvt l=20n nfin=1
n_u3p u3 in vdd vdd pmos_lvt l=20n nfin=4
n_u3n u3 in vss vss nmos_lvt l=20n nfin=4
n_p3n u3 tb3 w3 vss nmos_rvt l=20n nfin=4
n_p3p u3 trim3 w3 vdd pmos_rvt l=20n nfin=4
n_g3 w3 trim3 vss vss nmos_rvt l=20n nfin=4
c_t3 out w3 {0.354f*cfac}
c_pu3 u3 0 {0.15f*wire*cfac}   $ wire load of the copy it stands for
c_pw3 w3 0 {0.15f*wire*cfac}

* trim bit 2
n_c2p tb2 trim2 vdd vdd pmos_rvt l=20n nfin=1
n_c2n tb2 trim2 vss vss nmos_rvt l=20n nfin=1
n_u2p u2 in vdd vdd pmos_lvt l=20n nfin=2
n_u2n u2 in vss vss nmos_lvt l=20n nfin=2
n_p2n u2 tb2 w2 vss nmos_rvt l=20n nfin=2
n_p2p u2 trim2 w2 vdd pmos_rvt l=20n nfin=2
n_g2 w2 trim2 vss vss nmos_rvt l=20n nfin=2
c_t2 out w2 {0.177f*cfac}   $ sets the LSB at 0.38 ps or less at the 4 GHz lock band (ss, tt)

* trim bit 1
n_c1p tb1 trim1 vdd vdd pmos_rvt l=20n nfin=1
n_c1n tb1 trim1 vss vss nmos_rvt l=20n nfin=1
n_u1p u1 in vdd vdd pmos_lvt l=20n nfin=2
n_u1n u1 in vss vss nmos_lvt l=20n nfin=2
n_p1n u1 tb1 w1 vss nmos_rvt l=20n nfin=2
n_p1p u1 trim1 w1 vdd pmos_rvt l=20n nfin=2
n_g1 w1 trim1 vss vss nmos_rvt l=20n nfin=2
c_t1 out w1 {0.083f*cfac}

* trim bit 0
n_c0p tb0 trim0 vdd vdd pmos_rvt l=20n nfin=1
n_c0n tb0 trim0 vss vss nmos_rvt l=20n nfin=1
n_u0p u0 in vdd vdd pmos_lvt l=20n nfin=2
n_u0n u0 in vss vss nmos_lvt l=20n nfin=2
n_p0n u0 tb0 w0 vss nmos_rvt l=20n nfin=2
n_p0p u0 trim0 w0 vdd pmos_rvt l=20n nfin=2
n_g0 w0 trim0 vss vss nmos_rvt l=20n nfin=2
c_t0 out w0 {0.034f*cfac}   $ under a quarter of bit 2: each bit carries a fixed share besides its cap

* wire loads
cw_sp sp 0 {0.15f*wire*cfac}
cw_sn sn 0 {0.15f*wire*cfac}
cw_yb0 yb0 0 {0.15f*wire*cfac}
cw_yb1 yb1 0 {0.15f*wire*cfac}
cw_bb0 bb0 0 {0.15f*wire*cfac}
cw_bb1 bb1 0 {0.15f*wire*cfac}
cw_tb4 tb4 0 {0.15f*wire*cfac}
cw_u4 u4 0 {0.15f*wire*cfac}
cw_w4 w4 0 {0.15f*wire*cfac}
cw_tb3 tb3 0 {0.15f*wire*cfac}
cw_u3 u3 0 {0.15f*wire*cfac}
cw_w3 w3 0 {0.15f*wire*cfac}
cw_tb2 tb2 0 {0.15f*wire*cfac}
cw_u2 u2 0 {0.15f*wire*cfac}
cw_w2 w2 0 {0.15f*wire*cfac}
cw_tb1 tb1 0 {0.15f*wire*cfac}
cw_u1 u1 0 {0.15f*wire*cfac}
cw_w1 w1 0 {0.15f*wire*cfac}
cw_tb0 tb0 0 {0.15f*wire*cfac}
cw_u0 u0 0 {0.15f*wire*cfac}
cw_w0 w0 0 {0.15f*wire*cfac}
.ends stage

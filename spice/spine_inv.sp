* phase spine with one more inversion, three inverters into the four lane taps
.subckt spine_inv in tap1 tap2 tap3 tap4 vdd vss

* driver chain
n_s1_p s1 in vdd vdd pmos_rvt l=20n nfin=8    $ smaller first stage than spine, so the extra inversion costs no delay
n_s1_n s1 in vss vss nmos_rvt l=20n nfin=6
n_s2_p s2 s1 vdd vdd pmos_rvt l=20n nfin=33   $ wide p/n evens out rise and fall at tap4
n_s2_n s2 s1 vss vss nmos_rvt l=20n nfin=17
n_d_p tap1 s2 vdd vdd pmos_rvt l=20n nfin=94  $ about 30 ps slew at tap4 into 135 fF
n_d_n tap1 s2 vss vss nmos_rvt l=20n nfin=71  $ 94/71 put both tap4 edges within 0.3 ps of spine's at the 4 GHz lock point (tt)

* lane loads
cl_tap1 tap1 0 {30f*wire*cfac}
cl_tap2 tap2 0 {30f*wire*cfac}
cl_tap3 tap3 0 {30f*wire*cfac}
cl_tap4 tap4 0 {30f*wire*cfac}

* pi segments between taps
cs_12a tap1 0 {2.5f*wire*cfac}
rs_12 tap1 tap2 {25*rfac}
cs_12b tap2 0 {2.5f*wire*cfac}
cs_23a tap2 0 {2.5f*wire*cfac}
rs_23 tap2 tap3 {25*rfac}
cs_23b tap3 0 {2.5f*wire*cfac}
cs_34a tap3 0 {2.5f*wire*cfac}
rs_34 tap3 tap4 {25*rfac}
cs_34b tap4 0 {2.5f*wire*cfac}

* wire loads
cw_s1 s1 0 {0.15f*wire*cfac}
cw_s2 s2 0 {0.15f*wire*cfac}
.ends spine_inv

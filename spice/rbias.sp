* replica bias for the line starving devices
.subckt rbias vctrl nb pb vdd vss

* PMOS diode, fed by the control and fixed devices
n_nc pb vctrl vss vss nmos_slvt l=40n nfin=7  $ low Vt for gain across the window, 7 fins for the fast end at ss
n_nf pb vdd vss vss nmos_rvt l=40n nfin=1    $ sets the slow end of each band
n_pd pb pb vdd vdd pmos_rvt l=40n nfin=12   $ same size as the stage PMOS starving device

* replica half stage
* nb is servoed until the replica NMOS sinks what the replica PMOS sources with both
* drains at mid-supply. A plain PMOS-to-NMOS mirror ran out of drain headroom and gave
* the NMOS side 24 % less current at the top of the window.
n_rp x pb vdd vdd pmos_rvt l=40n nfin=12    $ copy of the stage PMOS starving device
n_rn x nb vss vss nmos_rvt l=40n nfin=6     $ copy of the stage NMOS starving device

* mid-supply reference
r_ma vdd mid {100k*rfac}
r_mb mid vss {100k*rfac}

* error amplifier, x into the mirror side so that nb follows x
n_at tail vdd vss vss nmos_rvt l=40n nfin=1
n_a1 d1 x tail vss nmos_lvt l=20n nfin=4     $ low Vt for headroom above the tail at mid-supply
n_a2 nb mid tail vss nmos_lvt l=20n nfin=4
n_l1 d1 d1 vdd vdd pmos_lvt l=40n nfin=4
n_l2 nb d1 vdd vdd pmos_lvt l=40n nfin=4

* Miller cap across the replica NMOS, to split the two loop poles
c_c nb x {40f*cfac}

* wire loads
cw_x x 0 {0.15f*wire*cfac}
cw_mid mid 0 {0.15f*wire*cfac}
cw_tail tail 0 {0.15f*wire*cfac}
cw_d1 d1 0 {0.15f*wire*cfac}
.ends rbias

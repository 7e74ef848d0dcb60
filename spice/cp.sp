* current-steering charge pump into C_ctrl
.subckt cp up upb dn dnb pre vpre vctrl pb vdd vss

* reference current
r_ref vdd nbias {39k*rfac}
n_nref nbias nbias vss vss nmos_rvt l=20n nfin=2

* sink and source
* pb is wired for a sink that follows the line's starving current, which held the
* loop gain under 0.4 a cycle at ff but left 2.4 ps of static error there on the
* doubled stage, so the sink takes the fixed reference again.
n_nsink sn nbias vss vss nmos_rvt l=20n nfin=16   $ 8x the reference, about 64 uA
n_psrc sp pgate vdd vdd pmos_slvt l=20n nfin=24   $ low threshold and wide so it still holds the sink current with 40 mV across it near vdd

* steering switches
n_pup vctrl upb sp vdd pmos_slvt l=20n nfin=16
n_pupd vdum up sp vdd pmos_slvt l=20n nfin=16
n_ndn vctrl dn sn vss nmos_rvt l=20n nfin=10
n_ndnd vdum dnb sn vss nmos_rvt l=20n nfin=10

* servo amplifier, nmos pair
* The amplifier sets the source gate so that the dummy node sits at vctrl. The source then gives
* the sink current at vctrl itself, which keeps up and down matched where the source is in triode.
n_ntn tn nbias vss vss nmos_rvt l=40n nfin=1
n_nina load_na vdum tn vss nmos_slvt l=20n nfin=1
n_ninb load_nb vctrl tn vss nmos_slvt l=20n nfin=1
n_pdna load_na load_na vdd vdd pmos_slvt l=40n nfin=1
n_pdnb load_nb load_nb vdd vdd pmos_slvt l=40n nfin=1
n_poa pgate load_na vdd vdd pmos_slvt l=40n nfin=1
n_pmb mirror_n load_nb vdd vdd pmos_slvt l=40n nfin=1
n_nmb mirror_n mirror_n vss vss nmos_slvt l=40n nfin=1
n_nob pgate mirror_n vss vss nmos_slvt l=40n nfin=1

* servo amplifier, pmos pair
n_nleg pbias nbias vss vss nmos_rvt l=40n nfin=1
n_pleg pbias pbias vdd vdd pmos_rvt l=40n nfin=1
n_ptp tp pbias vdd vdd pmos_rvt l=40n nfin=1
n_pina load_pa vdum tp vdd pmos_slvt l=20n nfin=1
n_pinb load_pb vctrl tp vdd pmos_slvt l=20n nfin=1
n_ndpa load_pa load_pa vss vss nmos_slvt l=40n nfin=1
n_ndpb load_pb load_pb vss vss nmos_slvt l=40n nfin=1
n_noa pgate load_pa vss vss nmos_slvt l=40n nfin=1
n_nmp mirror_p load_pb vss vss nmos_slvt l=40n nfin=1
n_pmp mirror_p mirror_p vdd vdd pmos_slvt l=40n nfin=1
n_pob pgate mirror_p vdd vdd pmos_slvt l=40n nfin=1

* loop capacitors and compensation
c_ctrl vctrl vss {250f*cfac}   $ about 0.2 a cycle at the 4 GHz lock point at tt
c_dum vdum vss {150f*cfac}
r_z pgate pz {40k*rfac}
c_c pz vdd {30f*cfac}

* preset switch
n_ppreb preb pre vdd vdd pmos_rvt l=20n nfin=2
n_npreb preb pre vss vss nmos_rvt l=20n nfin=2
n_ppre vctrl preb vpre vdd pmos_rvt l=20n nfin=24   $ settles C_ctrl at mid-range within the 1 ns that pre is held in the loop bench
n_npre vctrl pre vpre vss nmos_rvt l=20n nfin=24

* wire loads
cw_nbias nbias 0 {0.15f*wire*cfac}
cw_sn sn 0 {0.15f*wire*cfac}
cw_sp sp 0 {0.15f*wire*cfac}
cw_vdum vdum 0 {0.15f*wire*cfac}
cw_pgate pgate 0 {0.15f*wire*cfac}
cw_pz pz 0 {0.15f*wire*cfac}
cw_pbias pbias 0 {0.15f*wire*cfac}
cw_tp tp 0 {0.15f*wire*cfac}
cw_tn tn 0 {0.15f*wire*cfac}
cw_load_na load_na 0 {0.15f*wire*cfac}
cw_load_nb load_nb 0 {0.15f*wire*cfac}
cw_mirror_n mirror_n 0 {0.15f*wire*cfac}
cw_load_pa load_pa 0 {0.15f*wire*cfac}
cw_load_pb load_pb 0 {0.15f*wire*cfac}
cw_mirror_p mirror_p 0 {0.15f*wire*cfac}
cw_preb preb 0 {0.15f*wire*cfac}
.ends cp

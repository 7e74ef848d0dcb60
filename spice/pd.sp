* tristate phase detector, precharged halves with a self-timed reset
.subckt pd ref fb en up upb dn dnb vdd vss

* input conditioning
* ph0 and l8 arrive with edges three to six times apart, and a plain inverter (or the NMOS stack
* of a half) switches later on the slower edge. Each input therefore passes three inverters that
* are loaded by diode-connected inverters. Such a stage has a gain near 2 and stays linear around
* its switching point, so its delay hardly moves with the input edge. The last inverter restores
* full swing. Each chain draws about 85 uA at tt.

* reference conditioning
n_pr1 ref1 ref vdd vdd pmos_slvt l=20n nfin=2
n_nr1 ref1 ref vss vss nmos_slvt l=20n nfin=2
n_pr1d ref1 ref1 vdd vdd pmos_slvt l=40n nfin=1   $ long diode load for a gain near 2
n_nr1d ref1 ref1 vss vss nmos_slvt l=40n nfin=1
n_pr2 ref2 ref1 vdd vdd pmos_slvt l=20n nfin=2   $ 3 fins loaded stage 1 enough to bring the edge-rate error back
n_nr2 ref2 ref1 vss vss nmos_slvt l=20n nfin=2
n_pr2d ref2 ref2 vdd vdd pmos_slvt l=40n nfin=1
n_nr2d ref2 ref2 vss vss nmos_slvt l=40n nfin=1
n_pr3 ref3 ref2 vdd vdd pmos_slvt l=20n nfin=2
n_nr3 ref3 ref2 vss vss nmos_slvt l=20n nfin=2
n_pr3d ref3 ref3 vdd vdd pmos_slvt l=40n nfin=1
n_nr3d ref3 ref3 vss vss nmos_slvt l=40n nfin=1
* refq is held low until the fb half has fired once after en rises (armb low), and then
* passes only a reference edge that rises after that (okb low, see the ref-low latch)
n_prq3 refq_m okb vdd vdd pmos_slvt l=20n nfin=2    $ okb at the rail end: it is low long before any edge it passes
n_prq1 refq_k armb refq_m vdd pmos_slvt l=20n nfin=2 $ armb next, so arming charges one inner node, as with two inputs
n_prq2 refq ref3 refq_k vdd pmos_slvt l=20n nfin=2   $ the timed input nearest the output
n_nrq1 refq ref3 vss vss nmos_slvt l=20n nfin=1
n_nrq2 refq armb vss vss nmos_slvt l=20n nfin=1
n_nrq3 refq okb vss vss nmos_slvt l=20n nfin=1

* feedback conditioning
n_pf1 fb1 fb vdd vdd pmos_slvt l=20n nfin=2
n_nf1 fb1 fb vss vss nmos_slvt l=20n nfin=2
n_pf1d fb1 fb1 vdd vdd pmos_slvt l=40n nfin=1
n_nf1d fb1 fb1 vss vss nmos_slvt l=40n nfin=1
n_pf2 fb2 fb1 vdd vdd pmos_slvt l=20n nfin=2
n_nf2 fb2 fb1 vss vss nmos_slvt l=20n nfin=2
n_pf2d fb2 fb2 vdd vdd pmos_slvt l=40n nfin=1
n_nf2d fb2 fb2 vss vss nmos_slvt l=40n nfin=1
n_pf3 fb3 fb2 vdd vdd pmos_slvt l=20n nfin=2
n_nf3 fb3 fb2 vss vss nmos_slvt l=20n nfin=2
n_pf3d fb3 fb3 vdd vdd pmos_slvt l=40n nfin=1
n_nf3d fb3 fb3 vss vss nmos_slvt l=40n nfin=1
* same gate as refq with its other inputs held low
n_pfq3 fbq_m vss vdd vdd pmos_slvt l=20n nfin=2
n_pfq1 fbq_k vss fbq_m vdd pmos_slvt l=20n nfin=2
n_pfq2 fbq fb3 fbq_k vdd pmos_slvt l=20n nfin=2
n_nfq1 fbq fb3 vss vss nmos_slvt l=20n nfin=1
n_nfq2 fbq vss vss vss nmos_slvt l=20n nfin=1
n_nfq3 fbq vss vss vss nmos_slvt l=20n nfin=1

* reference half
* xu and yu are dynamic while refq is high. They hold for nanoseconds, so en must fall when the
* reference stops.
n_pxu1 xu_m rstu vdd vdd pmos_rvt l=20n nfin=1
n_pxu2 xu refq xu_m vdd pmos_rvt l=20n nfin=1
n_nxu xu rstu vss vss nmos_rvt l=20n nfin=2
n_pyu yu xu vdd vdd pmos_rvt l=20n nfin=2
n_nyu1 yu xu yu_m vss nmos_rvt l=20n nfin=2
n_nyu2 yu_m refq vss vss nmos_rvt l=20n nfin=2

* feedback half
n_pxd1 xd_m rstd vdd vdd pmos_rvt l=20n nfin=1
n_pxd2 xd fbq xd_m vdd pmos_rvt l=20n nfin=1
n_nxd xd rstd vss vss nmos_rvt l=20n nfin=2
n_pyd yd xd vdd vdd pmos_rvt l=20n nfin=2
n_nyd1 yd xd yd_m vss nmos_rvt l=20n nfin=2
n_nyd2 yd_m fbq vss vss nmos_rvt l=20n nfin=2

* both asserted
n_pboth1 both_m yu vdd vdd pmos_rvt l=20n nfin=2
n_pboth2 both yd both_m vdd pmos_rvt l=20n nfin=2
n_nboth1 both yu vss vss nmos_rvt l=20n nfin=1
n_nboth2 both yd vss vss nmos_rvt l=20n nfin=1
n_pany any both vdd vdd pmos_rvt l=20n nfin=3
n_nany any both vss vss nmos_rvt l=20n nfin=2

* fb half enable
* fben rises only while fbq is high and holds until en falls, so the fb half's first precharge
* after en runs while fb is low and ends well before the next fb edge. An fb edge during that
* precharge would leave xd between the rails, where the arm latch could take the edge and the
* fb half miss it.
n_pfe1 fbenb en vdd vdd pmos_slvt l=20n nfin=1
n_pfe2 fbenb_m fbq vdd vdd pmos_slvt l=20n nfin=1
n_pfe3 fbenb fben fbenb_m vdd pmos_slvt l=20n nfin=1
n_nfe1 fbenb en fbenb_a vss nmos_slvt l=20n nfin=1
n_nfe2 fbenb_a fbq vss vss nmos_slvt l=20n nfin=1
n_nfe3 fbenb_a fben vss vss nmos_slvt l=20n nfin=1
n_pfei fben fbenb vdd vdd pmos_rvt l=20n nfin=1
n_nfei fben fbenb vss vss nmos_rvt l=20n nfin=1

* reset of each half
n_prstu1 rstu any vdd vdd pmos_rvt l=20n nfin=1
n_prstu2 rstu en vdd vdd pmos_rvt l=20n nfin=1
n_nrstu1 rstu any rstu_m vss nmos_rvt l=20n nfin=2
n_nrstu2 rstu_m en vss vss nmos_rvt l=20n nfin=2
n_prstd1 rstd any vdd vdd pmos_rvt l=20n nfin=1
n_prstd2 rstd fben vdd vdd pmos_rvt l=20n nfin=1
n_nrstd1 rstd any rstd_m vss nmos_rvt l=20n nfin=2
n_nrstd2 rstd_m fben vss vss nmos_rvt l=20n nfin=2

* arm latch
* armb falls on the first fb edge that the precharged fb half takes after en rises, and
* holds until en falls. It is set from fb2, two gates ahead of fbq, so that a ref edge a
* few ps behind fb is still seen. xd keeps a fb edge that is already high when en rises
* from setting it.
n_parm1 armb_m xd vdd vdd pmos_slvt l=20n nfin=1
n_parm2 armb_m fb2 vdd vdd pmos_slvt l=20n nfin=1
n_parm3 armb en armb_m vdd pmos_slvt l=20n nfin=1
n_parm4 armb arm armb_m vdd pmos_slvt l=20n nfin=1
n_narm1 armb xd armb_a vss nmos_slvt l=20n nfin=2
n_narm2 armb_a fb2 vss vss nmos_slvt l=20n nfin=2
n_narm3 armb en armb_b vss nmos_slvt l=20n nfin=1
n_narm4 armb_b arm vss vss nmos_slvt l=20n nfin=1
n_parmi arm armb vdd vdd pmos_rvt l=20n nfin=1
n_narmi arm armb vss vss nmos_rvt l=20n nfin=1

* ref-low latch
* ok follows ref low (ref3) until arm rises, and then holds once high. A reference that is
* already high when the first fb edge arms the detector is passed only after it has fallen, so
* the first pairing is that fb edge with the reference edge after it, whatever the line delay.
* okb's pull-up runs through arm or through ok, so if arm rises while okb is still rising from a
* reference edge just ahead of it, arm cuts that pull-up and the hold pulls okb back low.
n_pok1 okb_m ref3 vdd vdd pmos_slvt l=20n nfin=1   $ one fin throughout: off the timed path, a light load on ref3
n_pok2 okb arm okb_m vdd pmos_slvt l=20n nfin=1
n_pok3 okb ok okb_m vdd pmos_slvt l=20n nfin=1
n_nok1 okb ref3 vss vss nmos_slvt l=20n nfin=1
n_nok2 okb arm okb_a vss nmos_slvt l=20n nfin=1
n_nok3 okb_a ok vss vss nmos_slvt l=20n nfin=1
n_poki ok okb vdd vdd pmos_rvt l=20n nfin=1
n_noki ok okb vss vss nmos_rvt l=20n nfin=1

* up outputs
n_psu su yu vdd vdd pmos_rvt l=20n nfin=4
n_nsu su yu vss vss nmos_rvt l=20n nfin=4
n_pau au su vdd vdd pmos_rvt l=20n nfin=3
n_nau au su vss vss nmos_rvt l=20n nfin=3
n_pupo up au vdd vdd pmos_rvt l=20n nfin=3     $ one fin weaker than the dn pull-down, which centres the pump charge at 0.5 vdd
n_nupo up au vss vss nmos_rvt l=20n nfin=6     $ strong pull-down makes up and upb cross low, so the PMOS pair in cp makes before it breaks
n_ptgu tu vss su vdd pmos_rvt l=20n nfin=3     $ pass gate matches the delay of the au inverter
n_ntgu tu vdd su vss nmos_rvt l=20n nfin=3
n_pupbo upb tu vdd vdd pmos_rvt l=20n nfin=3   $ as up
n_nupbo upb tu vss vss nmos_rvt l=20n nfin=6   $ as up

* dn outputs
n_psd sd yd vdd vdd pmos_rvt l=20n nfin=4
n_nsd sd yd vss vss nmos_rvt l=20n nfin=4
n_pad ad sd vdd vdd pmos_rvt l=20n nfin=3
n_nad ad sd vss vss nmos_rvt l=20n nfin=3
n_pdno dn ad vdd vdd pmos_rvt l=20n nfin=6     $ strong pull-up makes dn and dnb cross high for the NMOS pair
n_ndno dn ad vss vss nmos_rvt l=20n nfin=4
n_ptgd td vss sd vdd pmos_rvt l=20n nfin=3
n_ntgd td vdd sd vss nmos_rvt l=20n nfin=3
n_pdnbo dnb td vdd vdd pmos_rvt l=20n nfin=6   $ as dn
n_ndnbo dnb td vss vss nmos_rvt l=20n nfin=4   $ as dn

* xd and fb2 also drive the arm latch, so xu and ref2 get the same gate load
n_pdxu dxu xu vdd vdd pmos_slvt l=20n nfin=1
n_ndxu dxu xu vss vss nmos_slvt l=20n nfin=2
n_pdr2 dr2 ref2 vdd vdd pmos_slvt l=20n nfin=1
n_ndr2 dr2 ref2 vss vss nmos_slvt l=20n nfin=2
* fbq also drives the fb half enable, whose devices there keep their drains at the rails while en
* is high, so refq gets the same gates as MOS capacitors
n_pdrq vdd refq vdd vdd pmos_slvt l=20n nfin=1
n_ndrq vss refq vss vss nmos_slvt l=20n nfin=1
* ref3 also drives the ref-low latch, so fb3 gets its gate load
n_pdf3 df3 fb3 vdd vdd pmos_slvt l=20n nfin=1
n_ndf3 df3 fb3 vss vss nmos_slvt l=20n nfin=1

* wire loads
cw_ref1 ref1 0 {0.15f*wire*cfac}
cw_ref2 ref2 0 {0.15f*wire*cfac}
cw_ref3 ref3 0 {0.15f*wire*cfac}
cw_refq refq 0 {0.15f*wire*cfac}
cw_fb1 fb1 0 {0.15f*wire*cfac}
cw_fb2 fb2 0 {0.15f*wire*cfac}
cw_fb3 fb3 0 {0.15f*wire*cfac}
cw_fbq fbq 0 {0.15f*wire*cfac}
cw_xu xu 0 {0.15f*wire*cfac}
cw_xu_m xu_m 0 {0.15f*wire*cfac}
cw_yu yu 0 {0.15f*wire*cfac}
cw_yu_m yu_m 0 {0.15f*wire*cfac}
cw_xd xd 0 {0.15f*wire*cfac}
cw_xd_m xd_m 0 {0.15f*wire*cfac}
cw_yd yd 0 {0.15f*wire*cfac}
cw_yd_m yd_m 0 {0.15f*wire*cfac}
cw_both both 0 {0.15f*wire*cfac}
cw_both_m both_m 0 {0.15f*wire*cfac}
cw_any any 0 {0.15f*wire*cfac}
cw_rstu rstu 0 {0.15f*wire*cfac}
cw_rstu_m rstu_m 0 {0.15f*wire*cfac}
cw_rstd rstd 0 {0.15f*wire*cfac}
cw_rstd_m rstd_m 0 {0.15f*wire*cfac}
cw_arm arm 0 {0.15f*wire*cfac}
cw_armb armb 0 {0.15f*wire*cfac}
cw_armb_m armb_m 0 {0.15f*wire*cfac}
cw_armb_a armb_a 0 {0.15f*wire*cfac}
cw_armb_b armb_b 0 {0.15f*wire*cfac}
cw_su su 0 {0.15f*wire*cfac}
cw_au au 0 {0.15f*wire*cfac}
cw_tu tu 0 {0.15f*wire*cfac}
cw_sd sd 0 {0.15f*wire*cfac}
cw_ad ad 0 {0.15f*wire*cfac}
cw_td td 0 {0.15f*wire*cfac}
cw_refq_m refq_m 0 {0.15f*wire*cfac}
cw_fbq_m fbq_m 0 {0.15f*wire*cfac}
cw_dxu dxu 0 {0.15f*wire*cfac}
cw_dr2 dr2 0 {0.15f*wire*cfac}
cw_okb okb 0 {0.15f*wire*cfac}
cw_okb_m okb_m 0 {0.15f*wire*cfac}
cw_okb_a okb_a 0 {0.15f*wire*cfac}
cw_ok ok 0 {0.15f*wire*cfac}
cw_refq_k refq_k 0 {0.15f*wire*cfac}
cw_fbq_k fbq_k 0 {0.15f*wire*cfac}
cw_df3 df3 0 {0.15f*wire*cfac}
cw_fben fben 0 {0.15f*wire*cfac}
cw_fbenb fbenb 0 {0.15f*wire*cfac}
cw_fbenb_m fbenb_m 0 {0.15f*wire*cfac}
cw_fbenb_a fbenb_a 0 {0.15f*wire*cfac}
.ends pd

* replica bias for the line starving devices
.subckt rbias vctrl nb pb vdd vss

* PMOS diode, fed by the control and fixed devices
n_nc pb vctrl vss vss nmos_slvt l=40n nfin=5  $ low Vt, so the gain has no dead zone in the window
n_nf pb vdd vss vss nmos_rvt l=40n nfin=1    $ sets the slow end of each band
n_pd pb pb vdd vdd pmos_rvt l=40n nfin=12   $ same size as the stage PMOS starving device

* NMOS diode
n_pm nb pb vdd vdd pmos_rvt l=40n nfin=13   $ one fin up for its low drain headroom
n_nd nb nb vss vss nmos_rvt l=40n nfin=6    $ same size as the stage NMOS starving device
.ends rbias

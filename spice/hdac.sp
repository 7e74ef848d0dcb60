* helper current DAC
.subckt hdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd vss

* self-biased reference
* A beta multiplier whose current rises with temperature and with a low
* resistor, which offsets the ring's own drift at fixed current (the ring runs
* faster at ss than at ff for the same bias), so the bands need less range.
* Every device is four times wider than the current density needs and the
* resistor a quarter, which keeps the voltages of 2, 2, 1 and 4 fins on 10k
* and runs about 35 uA a branch. Its noise reaches the mirrors only through
* the filter below, and none of its devices makes 0.1 % of the helper's
* jitter at tt.
n_rp1 pg pg vdd vdd pmos_rvt l=40n nfin=8
n_rp2 nr pg vdd vdd pmos_rvt l=40n nfin=8
n_rn1 nr nr vss vss nmos_rvt l=40n nfin=4
n_rn2 pg nr rs vss nmos_rvt l=40n nfin=16
r_ref rs vss {2.5k*rfac}

* reference filter
* The mirrors take their gate from pgf, which cuts the reference's noise above
* 160 kHz, and the beat count cancels anything slower than about 1 MHz. No
* code or band step passes through it, because both act below the mirrors.
* Note that pgf starts at vdd on power-up and needs about 11 us (11 time
* constants) to come within 50 ppm of the current, so the helper is not
* usable before then. A larger resistor on the same capacitor would be
* quieter still but slower to start.
r_flt pg pgf {100k*rfac}
c_flt pgf vdd {10p*cfac}

* start-up, off once nr is up
n_up sx nr vdd vdd pmos_rvt l=40n nfin=1
n_un sx nr vss vss nmos_rvt l=20n nfin=2
n_uk pg sx vss vss nmos_rvt l=40n nfin=1

* fixed part of the output
* The helper filters ibias hard and passes ifine straight to its fine starving
* devices. ifine carries a pedestal of four fins so that its mirrors never sit at
* zero current, where code 0 to 1 would take nanoseconds to settle.
n_fix ibias pgf vdd vdd pmos_rvt l=40n nfin=36     $ with the pedestal, sets the band ends, about 130 uA at tt and -40 C
n_fpe ifine pgf vdd vdd pmos_rvt l=40n nfin=4

* fine unit bias
* A count is four fins of the unit devices, about 1/1,200 of the fixed part.
* The helper's fine chain scales it into the ring so that the 511 counts span
* about 11 % of the ring's current and one count stays under 250 ppm. The DAC
* runs at four times the current that would need, because its own noise and
* that of the helper's input diode reach all three stages.
n_fp fn pgf vdd vdd pmos_rvt l=40n nfin=1
n_fd fn fn vss vss nmos_rvt l=40n nfin=4
n_fm pf fn vss vss nmos_rvt l=40n nfin=1
n_fpd pf pf vdd vdd pmos_rvt l=40n nfin=33     $ divides the current of n_fm into about 30 nA a fin
r_pff pf pff {1meg*rfac}     $ the diode runs at about 30 nA a fin, so its noise is large and is filtered like pgf
c_pff pff vdd {5p*cfac}

* code complements
n_i8p c8n code8 vdd vdd pmos_rvt l=20n nfin=1
n_i8n c8n code8 vss vss nmos_rvt l=20n nfin=1
n_i7p c7n code7 vdd vdd pmos_rvt l=20n nfin=1
n_i7n c7n code7 vss vss nmos_rvt l=20n nfin=1
n_i6p c6n code6 vdd vdd pmos_rvt l=20n nfin=1
n_i6n c6n code6 vss vss nmos_rvt l=20n nfin=1
n_i5p c5n code5 vdd vdd pmos_rvt l=20n nfin=1
n_i5n c5n code5 vss vss nmos_rvt l=20n nfin=1
n_i4p c4n code4 vdd vdd pmos_rvt l=20n nfin=1
n_i4n c4n code4 vss vss nmos_rvt l=20n nfin=1
n_i3p c3n code3 vdd vdd pmos_rvt l=20n nfin=1
n_i3n c3n code3 vss vss nmos_rvt l=20n nfin=1
n_i2p c2n code2 vdd vdd pmos_rvt l=20n nfin=1
n_i2n c2n code2 vss vss nmos_rvt l=20n nfin=1
n_i1p c1n code1 vdd vdd pmos_rvt l=20n nfin=1
n_i1n c1n code1 vss vss nmos_rvt l=20n nfin=1
n_i0p c0n code0 vdd vdd pmos_rvt l=20n nfin=1
n_i0n c0n code0 vss vss nmos_rvt l=20n nfin=1

* binary LSBs
n_u5 a5 pff vdd vdd pmos_rvt l=40n nfin=128
n_w5 ifine c5n a5 vdd pmos_rvt l=20n nfin=8
n_u4 a4 pff vdd vdd pmos_rvt l=40n nfin=64
n_w4 ifine c4n a4 vdd pmos_rvt l=20n nfin=4
n_u3 a3 pff vdd vdd pmos_rvt l=40n nfin=32
n_w3 ifine c3n a3 vdd pmos_rvt l=20n nfin=4
n_u2 a2 pff vdd vdd pmos_rvt l=40n nfin=16
n_w2 ifine c2n a2 vdd pmos_rvt l=20n nfin=4
n_u1 a1 pff vdd vdd pmos_rvt l=40n nfin=8
n_w1 ifine c1n a1 vdd pmos_rvt l=20n nfin=4
n_u0 a0 pff vdd vdd pmos_rvt l=40n nfin=4
n_w0 ifine c0n a0 vdd pmos_rvt l=20n nfin=4

* thermometer MSBs, segment k on when code[8:6] > k
n_m0 m0 pff vdd vdd pmos_rvt l=40n nfin=257     $ a fin above 64 counts, because its switches drop more than the binary ones and left the carry from 63 at 0.06 of a count at ff and -40 C
n_w0a ifine c8n m0 vdd pmos_rvt l=20n nfin=8
n_w0b ifine c7n m0 vdd pmos_rvt l=20n nfin=8
n_w0c ifine c6n m0 vdd pmos_rvt l=20n nfin=8
n_m1 m1 pff vdd vdd pmos_rvt l=40n nfin=257
n_w1a ifine c8n m1 vdd pmos_rvt l=20n nfin=8
n_w1b ifine c7n m1 vdd pmos_rvt l=20n nfin=8
n_m2 m2 pff vdd vdd pmos_rvt l=40n nfin=257
n_w2a ifine c8n m2 vdd pmos_rvt l=20n nfin=8
n_w2b k2 c7n m2 vdd pmos_rvt l=20n nfin=8
n_w2c ifine c6n k2 vdd pmos_rvt l=20n nfin=8
n_m3 m3 pff vdd vdd pmos_rvt l=40n nfin=257
n_w3a ifine c8n m3 vdd pmos_rvt l=20n nfin=8
n_m4 m4 pff vdd vdd pmos_rvt l=40n nfin=257
n_w4a k4 c8n m4 vdd pmos_rvt l=20n nfin=8
n_w4b ifine c7n k4 vdd pmos_rvt l=20n nfin=8
n_w4c ifine c6n k4 vdd pmos_rvt l=20n nfin=8
n_m5 m5 pff vdd vdd pmos_rvt l=40n nfin=257
n_w5a k5 c8n m5 vdd pmos_rvt l=20n nfin=8
n_w5b ifine c7n k5 vdd pmos_rvt l=20n nfin=8
n_m6 m6 pff vdd vdd pmos_rvt l=40n nfin=257
n_w6a k6 c8n m6 vdd pmos_rvt l=20n nfin=8
n_w6b k6b c7n k6 vdd pmos_rvt l=20n nfin=8
n_w6c ifine c6n k6b vdd pmos_rvt l=20n nfin=8

* dump paths
* An idle element sinks its current to vss, so its node can't float up and leak into ifine.
n_v5 a5 c5n vss vss nmos_rvt l=20n nfin=4
n_v4 a4 c4n vss vss nmos_rvt l=20n nfin=4
n_v3 a3 c3n vss vss nmos_rvt l=20n nfin=4
n_v2 a2 c2n vss vss nmos_rvt l=20n nfin=4
n_v1 a1 c1n vss vss nmos_rvt l=20n nfin=4
n_v0 a0 c0n vss vss nmos_rvt l=20n nfin=4
n_v0a m0 c8n j0a vss nmos_rvt l=20n nfin=4
n_v0b j0a c7n j0b vss nmos_rvt l=20n nfin=4
n_v0c j0b c6n vss vss nmos_rvt l=20n nfin=4
n_v1a m1 c8n j1 vss nmos_rvt l=20n nfin=4
n_v1b j1 c7n vss vss nmos_rvt l=20n nfin=4
n_v2a m2 c8n j2 vss nmos_rvt l=20n nfin=4
n_v2b j2 c7n vss vss nmos_rvt l=20n nfin=4
n_v2c j2 c6n vss vss nmos_rvt l=20n nfin=4
n_v3a m3 c8n vss vss nmos_rvt l=20n nfin=4
n_v4a m4 c8n vss vss nmos_rvt l=20n nfin=4
n_v4b m4 c7n j4 vss nmos_rvt l=20n nfin=4
n_v4c j4 c6n vss vss nmos_rvt l=20n nfin=4
n_v5a m5 c8n vss vss nmos_rvt l=20n nfin=4
n_v5b m5 c7n vss vss nmos_rvt l=20n nfin=4
n_v6a m6 c8n vss vss nmos_rvt l=20n nfin=4
n_v6b m6 c7n vss vss nmos_rvt l=20n nfin=4
n_v6c m6 c6n vss vss nmos_rvt l=20n nfin=4

* wire loads
cw_pg pg 0 {0.15f*wire*cfac}
cw_pgf pgf 0 {0.15f*wire*cfac}
cw_nr nr 0 {0.15f*wire*cfac}
cw_rs rs 0 {0.15f*wire*cfac}
cw_sx sx 0 {0.15f*wire*cfac}
cw_fn fn 0 {0.15f*wire*cfac}
cw_pf pf 0 {0.15f*wire*cfac}
cw_pff pff 0 {0.15f*wire*cfac}
cw_c8n c8n 0 {0.15f*wire*cfac}
cw_c7n c7n 0 {0.15f*wire*cfac}
cw_c6n c6n 0 {0.15f*wire*cfac}
cw_c5n c5n 0 {0.15f*wire*cfac}
cw_c4n c4n 0 {0.15f*wire*cfac}
cw_c3n c3n 0 {0.15f*wire*cfac}
cw_c2n c2n 0 {0.15f*wire*cfac}
cw_c1n c1n 0 {0.15f*wire*cfac}
cw_c0n c0n 0 {0.15f*wire*cfac}
cw_a5 a5 0 {0.15f*wire*cfac}
cw_a4 a4 0 {0.15f*wire*cfac}
cw_a3 a3 0 {0.15f*wire*cfac}
cw_a2 a2 0 {0.15f*wire*cfac}
cw_a1 a1 0 {0.15f*wire*cfac}
cw_a0 a0 0 {0.15f*wire*cfac}
cw_m0 m0 0 {0.15f*wire*cfac}
cw_m1 m1 0 {0.15f*wire*cfac}
cw_m2 m2 0 {0.15f*wire*cfac}
cw_m3 m3 0 {0.15f*wire*cfac}
cw_m4 m4 0 {0.15f*wire*cfac}
cw_m5 m5 0 {0.15f*wire*cfac}
cw_m6 m6 0 {0.15f*wire*cfac}
cw_k2 k2 0 {0.15f*wire*cfac}
cw_k4 k4 0 {0.15f*wire*cfac}
cw_k5 k5 0 {0.15f*wire*cfac}
cw_k6 k6 0 {0.15f*wire*cfac}
cw_k6b k6b 0 {0.15f*wire*cfac}
cw_j0a j0a 0 {0.15f*wire*cfac}
cw_j0b j0b 0 {0.15f*wire*cfac}
cw_j1 j1 0 {0.15f*wire*cfac}
cw_j2 j2 0 {0.15f*wire*cfac}
cw_j4 j4 0 {0.15f*wire*cfac}
.ends hdac

* 12-bit ripple counter with sticky overflow
.subckt counter ck clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ovf vdd vss

* clear buffer
n_clrp clrb clr vdd vdd pmos_rvt l=20n nfin=2
n_clrn clrb clr vss vss nmos_rvt l=20n nfin=2
n_clp clra clrb vdd vdd pmos_rvt l=20n nfin=3
n_cln clra clrb vss vss nmos_rvt l=20n nfin=3

* bit 0
* The master keeper is a NAND with clrb, so a clear also empties the master while
* the clock is high. Bits 1 to 11 sit with their clock high after a clear, and a
* plain keeper would let them count one when clr falls.
n_cb0p cb0 ck vdd vdd pmos_rvt l=20n nfin=2
n_cb0n cb0 ck vss vss nmos_rvt l=20n nfin=2
n_ma0p m0 qi0 ma0p vdd pmos_rvt l=20n nfin=2
n_me0p ma0p ck vdd vdd pmos_rvt l=20n nfin=2
n_ma0n m0 qi0 ma0n vss nmos_rvt l=20n nfin=2
n_me0n ma0n cb0 vss vss nmos_rvt l=20n nfin=2
n_mf0pa mf0 m0 vdd vdd pmos_rvt l=20n nfin=1
n_mf0pb mf0 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf0na mf0 m0 mf0n vss nmos_rvt l=20n nfin=1
n_mf0nb mf0n clrb vss vss nmos_rvt l=20n nfin=1
n_mk0p m0 mf0 mk0p vdd pmos_rvt l=20n nfin=1
n_mke0p mk0p cb0 vdd vdd pmos_rvt l=20n nfin=1
n_mk0n m0 mf0 mk0n vss nmos_rvt l=20n nfin=1
n_mke0n mk0n ck vss vss nmos_rvt l=20n nfin=1
n_sa0p sb0 m0 sa0p vdd pmos_rvt l=20n nfin=2
n_se0p sa0p cb0 vdd vdd pmos_rvt l=20n nfin=2
n_sa0n sb0 m0 sa0n vss nmos_rvt l=20n nfin=2
n_se0n sa0n ck vss vss nmos_rvt l=20n nfin=2
n_qi0pa qi0p sb0 vdd vdd pmos_rvt l=20n nfin=2
n_qi0pb qi0 clra qi0p vdd pmos_rvt l=20n nfin=2
n_qi0na qi0 sb0 vss vss nmos_rvt l=20n nfin=1
n_qi0nb qi0 clra vss vss nmos_rvt l=20n nfin=1
n_sk0p sb0 qi0 sk0p vdd pmos_rvt l=20n nfin=1
n_ske0p sk0p ck vdd vdd pmos_rvt l=20n nfin=1
n_sk0n sb0 qi0 sk0n vss nmos_rvt l=20n nfin=1
n_ske0n sk0n cb0 vss vss nmos_rvt l=20n nfin=1
n_qb0p qb0 qi0 vdd vdd pmos_rvt l=20n nfin=2
n_qb0n qb0 qi0 vss vss nmos_rvt l=20n nfin=2
n_o0p q0 qb0 vdd vdd pmos_rvt l=20n nfin=2
n_o0n q0 qb0 vss vss nmos_rvt l=20n nfin=2

* bit 1
n_cb1p cb1 qb0 vdd vdd pmos_rvt l=20n nfin=2
n_cb1n cb1 qb0 vss vss nmos_rvt l=20n nfin=2
n_ma1p m1 qi1 ma1p vdd pmos_rvt l=20n nfin=2
n_me1p ma1p qb0 vdd vdd pmos_rvt l=20n nfin=2
n_ma1n m1 qi1 ma1n vss nmos_rvt l=20n nfin=2
n_me1n ma1n cb1 vss vss nmos_rvt l=20n nfin=2
n_mf1pa mf1 m1 vdd vdd pmos_rvt l=20n nfin=1
n_mf1pb mf1 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf1na mf1 m1 mf1n vss nmos_rvt l=20n nfin=1
n_mf1nb mf1n clrb vss vss nmos_rvt l=20n nfin=1
n_mk1p m1 mf1 mk1p vdd pmos_rvt l=20n nfin=1
n_mke1p mk1p cb1 vdd vdd pmos_rvt l=20n nfin=1
n_mk1n m1 mf1 mk1n vss nmos_rvt l=20n nfin=1
n_mke1n mk1n qb0 vss vss nmos_rvt l=20n nfin=1
n_sa1p sb1 m1 sa1p vdd pmos_rvt l=20n nfin=2
n_se1p sa1p cb1 vdd vdd pmos_rvt l=20n nfin=2
n_sa1n sb1 m1 sa1n vss nmos_rvt l=20n nfin=2
n_se1n sa1n qb0 vss vss nmos_rvt l=20n nfin=2
n_qi1pa qi1p sb1 vdd vdd pmos_rvt l=20n nfin=2
n_qi1pb qi1 clra qi1p vdd pmos_rvt l=20n nfin=2
n_qi1na qi1 sb1 vss vss nmos_rvt l=20n nfin=1
n_qi1nb qi1 clra vss vss nmos_rvt l=20n nfin=1
n_sk1p sb1 qi1 sk1p vdd pmos_rvt l=20n nfin=1
n_ske1p sk1p qb0 vdd vdd pmos_rvt l=20n nfin=1
n_sk1n sb1 qi1 sk1n vss nmos_rvt l=20n nfin=1
n_ske1n sk1n cb1 vss vss nmos_rvt l=20n nfin=1
n_qb1p qb1 qi1 vdd vdd pmos_rvt l=20n nfin=2
n_qb1n qb1 qi1 vss vss nmos_rvt l=20n nfin=2
n_o1p q1 qb1 vdd vdd pmos_rvt l=20n nfin=2
n_o1n q1 qb1 vss vss nmos_rvt l=20n nfin=2

* bit 2
n_cb2p cb2 qb1 vdd vdd pmos_rvt l=20n nfin=2
n_cb2n cb2 qb1 vss vss nmos_rvt l=20n nfin=2
n_ma2p m2 qi2 ma2p vdd pmos_rvt l=20n nfin=2
n_me2p ma2p qb1 vdd vdd pmos_rvt l=20n nfin=2
n_ma2n m2 qi2 ma2n vss nmos_rvt l=20n nfin=2
n_me2n ma2n cb2 vss vss nmos_rvt l=20n nfin=2
n_mf2pa mf2 m2 vdd vdd pmos_rvt l=20n nfin=1
n_mf2pb mf2 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf2na mf2 m2 mf2n vss nmos_rvt l=20n nfin=1
n_mf2nb mf2n clrb vss vss nmos_rvt l=20n nfin=1
n_mk2p m2 mf2 mk2p vdd pmos_rvt l=20n nfin=1
n_mke2p mk2p cb2 vdd vdd pmos_rvt l=20n nfin=1
n_mk2n m2 mf2 mk2n vss nmos_rvt l=20n nfin=1
n_mke2n mk2n qb1 vss vss nmos_rvt l=20n nfin=1
n_sa2p sb2 m2 sa2p vdd pmos_rvt l=20n nfin=2
n_se2p sa2p cb2 vdd vdd pmos_rvt l=20n nfin=2
n_sa2n sb2 m2 sa2n vss nmos_rvt l=20n nfin=2
n_se2n sa2n qb1 vss vss nmos_rvt l=20n nfin=2
n_qi2pa qi2p sb2 vdd vdd pmos_rvt l=20n nfin=2
n_qi2pb qi2 clra qi2p vdd pmos_rvt l=20n nfin=2
n_qi2na qi2 sb2 vss vss nmos_rvt l=20n nfin=1
n_qi2nb qi2 clra vss vss nmos_rvt l=20n nfin=1
n_sk2p sb2 qi2 sk2p vdd pmos_rvt l=20n nfin=1
n_ske2p sk2p qb1 vdd vdd pmos_rvt l=20n nfin=1
n_sk2n sb2 qi2 sk2n vss nmos_rvt l=20n nfin=1
n_ske2n sk2n cb2 vss vss nmos_rvt l=20n nfin=1
n_qb2p qb2 qi2 vdd vdd pmos_rvt l=20n nfin=2
n_qb2n qb2 qi2 vss vss nmos_rvt l=20n nfin=2
n_o2p q2 qb2 vdd vdd pmos_rvt l=20n nfin=2
n_o2n q2 qb2 vss vss nmos_rvt l=20n nfin=2

* bit 3
n_cb3p cb3 qb2 vdd vdd pmos_rvt l=20n nfin=2
n_cb3n cb3 qb2 vss vss nmos_rvt l=20n nfin=2
n_ma3p m3 qi3 ma3p vdd pmos_rvt l=20n nfin=2
n_me3p ma3p qb2 vdd vdd pmos_rvt l=20n nfin=2
n_ma3n m3 qi3 ma3n vss nmos_rvt l=20n nfin=2
n_me3n ma3n cb3 vss vss nmos_rvt l=20n nfin=2
n_mf3pa mf3 m3 vdd vdd pmos_rvt l=20n nfin=1
n_mf3pb mf3 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf3na mf3 m3 mf3n vss nmos_rvt l=20n nfin=1
n_mf3nb mf3n clrb vss vss nmos_rvt l=20n nfin=1
n_mk3p m3 mf3 mk3p vdd pmos_rvt l=20n nfin=1
n_mke3p mk3p cb3 vdd vdd pmos_rvt l=20n nfin=1
n_mk3n m3 mf3 mk3n vss nmos_rvt l=20n nfin=1
n_mke3n mk3n qb2 vss vss nmos_rvt l=20n nfin=1
n_sa3p sb3 m3 sa3p vdd pmos_rvt l=20n nfin=2
n_se3p sa3p cb3 vdd vdd pmos_rvt l=20n nfin=2
n_sa3n sb3 m3 sa3n vss nmos_rvt l=20n nfin=2
n_se3n sa3n qb2 vss vss nmos_rvt l=20n nfin=2
n_qi3pa qi3p sb3 vdd vdd pmos_rvt l=20n nfin=2
n_qi3pb qi3 clra qi3p vdd pmos_rvt l=20n nfin=2
n_qi3na qi3 sb3 vss vss nmos_rvt l=20n nfin=1
n_qi3nb qi3 clra vss vss nmos_rvt l=20n nfin=1
n_sk3p sb3 qi3 sk3p vdd pmos_rvt l=20n nfin=1
n_ske3p sk3p qb2 vdd vdd pmos_rvt l=20n nfin=1
n_sk3n sb3 qi3 sk3n vss nmos_rvt l=20n nfin=1
n_ske3n sk3n cb3 vss vss nmos_rvt l=20n nfin=1
n_qb3p qb3 qi3 vdd vdd pmos_rvt l=20n nfin=2
n_qb3n qb3 qi3 vss vss nmos_rvt l=20n nfin=2
n_o3p q3 qb3 vdd vdd pmos_rvt l=20n nfin=2
n_o3n q3 qb3 vss vss nmos_rvt l=20n nfin=2

* bit 4
n_cb4p cb4 qb3 vdd vdd pmos_rvt l=20n nfin=2
n_cb4n cb4 qb3 vss vss nmos_rvt l=20n nfin=2
n_ma4p m4 qi4 ma4p vdd pmos_rvt l=20n nfin=2
n_me4p ma4p qb3 vdd vdd pmos_rvt l=20n nfin=2
n_ma4n m4 qi4 ma4n vss nmos_rvt l=20n nfin=2
n_me4n ma4n cb4 vss vss nmos_rvt l=20n nfin=2
n_mf4pa mf4 m4 vdd vdd pmos_rvt l=20n nfin=1
n_mf4pb mf4 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf4na mf4 m4 mf4n vss nmos_rvt l=20n nfin=1
n_mf4nb mf4n clrb vss vss nmos_rvt l=20n nfin=1
n_mk4p m4 mf4 mk4p vdd pmos_rvt l=20n nfin=1
n_mke4p mk4p cb4 vdd vdd pmos_rvt l=20n nfin=1
n_mk4n m4 mf4 mk4n vss nmos_rvt l=20n nfin=1
n_mke4n mk4n qb3 vss vss nmos_rvt l=20n nfin=1
n_sa4p sb4 m4 sa4p vdd pmos_rvt l=20n nfin=2
n_se4p sa4p cb4 vdd vdd pmos_rvt l=20n nfin=2
n_sa4n sb4 m4 sa4n vss nmos_rvt l=20n nfin=2
n_se4n sa4n qb3 vss vss nmos_rvt l=20n nfin=2
n_qi4pa qi4p sb4 vdd vdd pmos_rvt l=20n nfin=2
n_qi4pb qi4 clra qi4p vdd pmos_rvt l=20n nfin=2
n_qi4na qi4 sb4 vss vss nmos_rvt l=20n nfin=1
n_qi4nb qi4 clra vss vss nmos_rvt l=20n nfin=1
n_sk4p sb4 qi4 sk4p vdd pmos_rvt l=20n nfin=1
n_ske4p sk4p qb3 vdd vdd pmos_rvt l=20n nfin=1
n_sk4n sb4 qi4 sk4n vss nmos_rvt l=20n nfin=1
n_ske4n sk4n cb4 vss vss nmos_rvt l=20n nfin=1
n_qb4p qb4 qi4 vdd vdd pmos_rvt l=20n nfin=2
n_qb4n qb4 qi4 vss vss nmos_rvt l=20n nfin=2
n_o4p q4 qb4 vdd vdd pmos_rvt l=20n nfin=2
n_o4n q4 qb4 vss vss nmos_rvt l=20n nfin=2

* bit 5
n_cb5p cb5 qb4 vdd vdd pmos_rvt l=20n nfin=2
n_cb5n cb5 qb4 vss vss nmos_rvt l=20n nfin=2
n_ma5p m5 qi5 ma5p vdd pmos_rvt l=20n nfin=2
n_me5p ma5p qb4 vdd vdd pmos_rvt l=20n nfin=2
n_ma5n m5 qi5 ma5n vss nmos_rvt l=20n nfin=2
n_me5n ma5n cb5 vss vss nmos_rvt l=20n nfin=2
n_mf5pa mf5 m5 vdd vdd pmos_rvt l=20n nfin=1
n_mf5pb mf5 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf5na mf5 m5 mf5n vss nmos_rvt l=20n nfin=1
n_mf5nb mf5n clrb vss vss nmos_rvt l=20n nfin=1
n_mk5p m5 mf5 mk5p vdd pmos_rvt l=20n nfin=1
n_mke5p mk5p cb5 vdd vdd pmos_rvt l=20n nfin=1
n_mk5n m5 mf5 mk5n vss nmos_rvt l=20n nfin=1
n_mke5n mk5n qb4 vss vss nmos_rvt l=20n nfin=1
n_sa5p sb5 m5 sa5p vdd pmos_rvt l=20n nfin=2
n_se5p sa5p cb5 vdd vdd pmos_rvt l=20n nfin=2
n_sa5n sb5 m5 sa5n vss nmos_rvt l=20n nfin=2
n_se5n sa5n qb4 vss vss nmos_rvt l=20n nfin=2
n_qi5pa qi5p sb5 vdd vdd pmos_rvt l=20n nfin=2
n_qi5pb qi5 clra qi5p vdd pmos_rvt l=20n nfin=2
n_qi5na qi5 sb5 vss vss nmos_rvt l=20n nfin=1
n_qi5nb qi5 clra vss vss nmos_rvt l=20n nfin=1
n_sk5p sb5 qi5 sk5p vdd pmos_rvt l=20n nfin=1
n_ske5p sk5p qb4 vdd vdd pmos_rvt l=20n nfin=1
n_sk5n sb5 qi5 sk5n vss nmos_rvt l=20n nfin=1
n_ske5n sk5n cb5 vss vss nmos_rvt l=20n nfin=1
n_qb5p qb5 qi5 vdd vdd pmos_rvt l=20n nfin=2
n_qb5n qb5 qi5 vss vss nmos_rvt l=20n nfin=2
n_o5p q5 qb5 vdd vdd pmos_rvt l=20n nfin=2
n_o5n q5 qb5 vss vss nmos_rvt l=20n nfin=2

* bit 6
n_cb6p cb6 qb5 vdd vdd pmos_rvt l=20n nfin=2
n_cb6n cb6 qb5 vss vss nmos_rvt l=20n nfin=2
n_ma6p m6 qi6 ma6p vdd pmos_rvt l=20n nfin=2
n_me6p ma6p qb5 vdd vdd pmos_rvt l=20n nfin=2
n_ma6n m6 qi6 ma6n vss nmos_rvt l=20n nfin=2
n_me6n ma6n cb6 vss vss nmos_rvt l=20n nfin=2
n_mf6pa mf6 m6 vdd vdd pmos_rvt l=20n nfin=1
n_mf6pb mf6 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf6na mf6 m6 mf6n vss nmos_rvt l=20n nfin=1
n_mf6nb mf6n clrb vss vss nmos_rvt l=20n nfin=1
n_mk6p m6 mf6 mk6p vdd pmos_rvt l=20n nfin=1
n_mke6p mk6p cb6 vdd vdd pmos_rvt l=20n nfin=1
n_mk6n m6 mf6 mk6n vss nmos_rvt l=20n nfin=1
n_mke6n mk6n qb5 vss vss nmos_rvt l=20n nfin=1
n_sa6p sb6 m6 sa6p vdd pmos_rvt l=20n nfin=2
n_se6p sa6p cb6 vdd vdd pmos_rvt l=20n nfin=2
n_sa6n sb6 m6 sa6n vss nmos_rvt l=20n nfin=2
n_se6n sa6n qb5 vss vss nmos_rvt l=20n nfin=2
n_qi6pa qi6p sb6 vdd vdd pmos_rvt l=20n nfin=2
n_qi6pb qi6 clra qi6p vdd pmos_rvt l=20n nfin=2
n_qi6na qi6 sb6 vss vss nmos_rvt l=20n nfin=1
n_qi6nb qi6 clra vss vss nmos_rvt l=20n nfin=1
n_sk6p sb6 qi6 sk6p vdd pmos_rvt l=20n nfin=1
n_ske6p sk6p qb5 vdd vdd pmos_rvt l=20n nfin=1
n_sk6n sb6 qi6 sk6n vss nmos_rvt l=20n nfin=1
n_ske6n sk6n cb6 vss vss nmos_rvt l=20n nfin=1
n_qb6p qb6 qi6 vdd vdd pmos_rvt l=20n nfin=2
n_qb6n qb6 qi6 vss vss nmos_rvt l=20n nfin=2
n_o6p q6 qb6 vdd vdd pmos_rvt l=20n nfin=2
n_o6n q6 qb6 vss vss nmos_rvt l=20n nfin=2

* bit 7
n_cb7p cb7 qb6 vdd vdd pmos_rvt l=20n nfin=2
n_cb7n cb7 qb6 vss vss nmos_rvt l=20n nfin=2
n_ma7p m7 qi7 ma7p vdd pmos_rvt l=20n nfin=2
n_me7p ma7p qb6 vdd vdd pmos_rvt l=20n nfin=2
n_ma7n m7 qi7 ma7n vss nmos_rvt l=20n nfin=2
n_me7n ma7n cb7 vss vss nmos_rvt l=20n nfin=2
n_mf7pa mf7 m7 vdd vdd pmos_rvt l=20n nfin=1
n_mf7pb mf7 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf7na mf7 m7 mf7n vss nmos_rvt l=20n nfin=1
n_mf7nb mf7n clrb vss vss nmos_rvt l=20n nfin=1
n_mk7p m7 mf7 mk7p vdd pmos_rvt l=20n nfin=1
n_mke7p mk7p cb7 vdd vdd pmos_rvt l=20n nfin=1
n_mk7n m7 mf7 mk7n vss nmos_rvt l=20n nfin=1
n_mke7n mk7n qb6 vss vss nmos_rvt l=20n nfin=1
n_sa7p sb7 m7 sa7p vdd pmos_rvt l=20n nfin=2
n_se7p sa7p cb7 vdd vdd pmos_rvt l=20n nfin=2
n_sa7n sb7 m7 sa7n vss nmos_rvt l=20n nfin=2
n_se7n sa7n qb6 vss vss nmos_rvt l=20n nfin=2
n_qi7pa qi7p sb7 vdd vdd pmos_rvt l=20n nfin=2
n_qi7pb qi7 clra qi7p vdd pmos_rvt l=20n nfin=2
n_qi7na qi7 sb7 vss vss nmos_rvt l=20n nfin=1
n_qi7nb qi7 clra vss vss nmos_rvt l=20n nfin=1
n_sk7p sb7 qi7 sk7p vdd pmos_rvt l=20n nfin=1
n_ske7p sk7p qb6 vdd vdd pmos_rvt l=20n nfin=1
n_sk7n sb7 qi7 sk7n vss nmos_rvt l=20n nfin=1
n_ske7n sk7n cb7 vss vss nmos_rvt l=20n nfin=1
n_qb7p qb7 qi7 vdd vdd pmos_rvt l=20n nfin=2
n_qb7n qb7 qi7 vss vss nmos_rvt l=20n nfin=2
n_o7p q7 qb7 vdd vdd pmos_rvt l=20n nfin=2
n_o7n q7 qb7 vss vss nmos_rvt l=20n nfin=2

* bit 8
n_cb8p cb8 qb7 vdd vdd pmos_rvt l=20n nfin=2
n_cb8n cb8 qb7 vss vss nmos_rvt l=20n nfin=2
n_ma8p m8 qi8 ma8p vdd pmos_rvt l=20n nfin=2
n_me8p ma8p qb7 vdd vdd pmos_rvt l=20n nfin=2
n_ma8n m8 qi8 ma8n vss nmos_rvt l=20n nfin=2
n_me8n ma8n cb8 vss vss nmos_rvt l=20n nfin=2
n_mf8pa mf8 m8 vdd vdd pmos_rvt l=20n nfin=1
n_mf8pb mf8 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf8na mf8 m8 mf8n vss nmos_rvt l=20n nfin=1
n_mf8nb mf8n clrb vss vss nmos_rvt l=20n nfin=1
n_mk8p m8 mf8 mk8p vdd pmos_rvt l=20n nfin=1
n_mke8p mk8p cb8 vdd vdd pmos_rvt l=20n nfin=1
n_mk8n m8 mf8 mk8n vss nmos_rvt l=20n nfin=1
n_mke8n mk8n qb7 vss vss nmos_rvt l=20n nfin=1
n_sa8p sb8 m8 sa8p vdd pmos_rvt l=20n nfin=2
n_se8p sa8p cb8 vdd vdd pmos_rvt l=20n nfin=2
n_sa8n sb8 m8 sa8n vss nmos_rvt l=20n nfin=2
n_se8n sa8n qb7 vss vss nmos_rvt l=20n nfin=2
n_qi8pa qi8p sb8 vdd vdd pmos_rvt l=20n nfin=2
n_qi8pb qi8 clra qi8p vdd pmos_rvt l=20n nfin=2
n_qi8na qi8 sb8 vss vss nmos_rvt l=20n nfin=1
n_qi8nb qi8 clra vss vss nmos_rvt l=20n nfin=1
n_sk8p sb8 qi8 sk8p vdd pmos_rvt l=20n nfin=1
n_ske8p sk8p qb7 vdd vdd pmos_rvt l=20n nfin=1
n_sk8n sb8 qi8 sk8n vss nmos_rvt l=20n nfin=1
n_ske8n sk8n cb8 vss vss nmos_rvt l=20n nfin=1
n_qb8p qb8 qi8 vdd vdd pmos_rvt l=20n nfin=2
n_qb8n qb8 qi8 vss vss nmos_rvt l=20n nfin=2
n_o8p q8 qb8 vdd vdd pmos_rvt l=20n nfin=2
n_o8n q8 qb8 vss vss nmos_rvt l=20n nfin=2

* bit 9
n_cb9p cb9 qb8 vdd vdd pmos_rvt l=20n nfin=2
n_cb9n cb9 qb8 vss vss nmos_rvt l=20n nfin=2
n_ma9p m9 qi9 ma9p vdd pmos_rvt l=20n nfin=2
n_me9p ma9p qb8 vdd vdd pmos_rvt l=20n nfin=2
n_ma9n m9 qi9 ma9n vss nmos_rvt l=20n nfin=2
n_me9n ma9n cb9 vss vss nmos_rvt l=20n nfin=2
n_mf9pa mf9 m9 vdd vdd pmos_rvt l=20n nfin=1
n_mf9pb mf9 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf9na mf9 m9 mf9n vss nmos_rvt l=20n nfin=1
n_mf9nb mf9n clrb vss vss nmos_rvt l=20n nfin=1
n_mk9p m9 mf9 mk9p vdd pmos_rvt l=20n nfin=1
n_mke9p mk9p cb9 vdd vdd pmos_rvt l=20n nfin=1
n_mk9n m9 mf9 mk9n vss nmos_rvt l=20n nfin=1
n_mke9n mk9n qb8 vss vss nmos_rvt l=20n nfin=1
n_sa9p sb9 m9 sa9p vdd pmos_rvt l=20n nfin=2
n_se9p sa9p cb9 vdd vdd pmos_rvt l=20n nfin=2
n_sa9n sb9 m9 sa9n vss nmos_rvt l=20n nfin=2
n_se9n sa9n qb8 vss vss nmos_rvt l=20n nfin=2
n_qi9pa qi9p sb9 vdd vdd pmos_rvt l=20n nfin=2
n_qi9pb qi9 clra qi9p vdd pmos_rvt l=20n nfin=2
n_qi9na qi9 sb9 vss vss nmos_rvt l=20n nfin=1
n_qi9nb qi9 clra vss vss nmos_rvt l=20n nfin=1
n_sk9p sb9 qi9 sk9p vdd pmos_rvt l=20n nfin=1
n_ske9p sk9p qb8 vdd vdd pmos_rvt l=20n nfin=1
n_sk9n sb9 qi9 sk9n vss nmos_rvt l=20n nfin=1
n_ske9n sk9n cb9 vss vss nmos_rvt l=20n nfin=1
n_qb9p qb9 qi9 vdd vdd pmos_rvt l=20n nfin=2
n_qb9n qb9 qi9 vss vss nmos_rvt l=20n nfin=2
n_o9p q9 qb9 vdd vdd pmos_rvt l=20n nfin=2
n_o9n q9 qb9 vss vss nmos_rvt l=20n nfin=2

* bit 10
n_cb10p cb10 qb9 vdd vdd pmos_rvt l=20n nfin=2
n_cb10n cb10 qb9 vss vss nmos_rvt l=20n nfin=2
n_ma10p m10 qi10 ma10p vdd pmos_rvt l=20n nfin=2
n_me10p ma10p qb9 vdd vdd pmos_rvt l=20n nfin=2
n_ma10n m10 qi10 ma10n vss nmos_rvt l=20n nfin=2
n_me10n ma10n cb10 vss vss nmos_rvt l=20n nfin=2
n_mf10pa mf10 m10 vdd vdd pmos_rvt l=20n nfin=1
n_mf10pb mf10 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf10na mf10 m10 mf10n vss nmos_rvt l=20n nfin=1
n_mf10nb mf10n clrb vss vss nmos_rvt l=20n nfin=1
n_mk10p m10 mf10 mk10p vdd pmos_rvt l=20n nfin=1
n_mke10p mk10p cb10 vdd vdd pmos_rvt l=20n nfin=1
n_mk10n m10 mf10 mk10n vss nmos_rvt l=20n nfin=1
n_mke10n mk10n qb9 vss vss nmos_rvt l=20n nfin=1
n_sa10p sb10 m10 sa10p vdd pmos_rvt l=20n nfin=2
n_se10p sa10p cb10 vdd vdd pmos_rvt l=20n nfin=2
n_sa10n sb10 m10 sa10n vss nmos_rvt l=20n nfin=2
n_se10n sa10n qb9 vss vss nmos_rvt l=20n nfin=2
n_qi10pa qi10p sb10 vdd vdd pmos_rvt l=20n nfin=2
n_qi10pb qi10 clra qi10p vdd pmos_rvt l=20n nfin=2
n_qi10na qi10 sb10 vss vss nmos_rvt l=20n nfin=1
n_qi10nb qi10 clra vss vss nmos_rvt l=20n nfin=1
n_sk10p sb10 qi10 sk10p vdd pmos_rvt l=20n nfin=1
n_ske10p sk10p qb9 vdd vdd pmos_rvt l=20n nfin=1
n_sk10n sb10 qi10 sk10n vss nmos_rvt l=20n nfin=1
n_ske10n sk10n cb10 vss vss nmos_rvt l=20n nfin=1
n_qb10p qb10 qi10 vdd vdd pmos_rvt l=20n nfin=2
n_qb10n qb10 qi10 vss vss nmos_rvt l=20n nfin=2
n_o10p q10 qb10 vdd vdd pmos_rvt l=20n nfin=2
n_o10n q10 qb10 vss vss nmos_rvt l=20n nfin=2

* bit 11
n_cb11p cb11 qb10 vdd vdd pmos_rvt l=20n nfin=2
n_cb11n cb11 qb10 vss vss nmos_rvt l=20n nfin=2
n_ma11p m11 qi11 ma11p vdd pmos_rvt l=20n nfin=2
n_me11p ma11p qb10 vdd vdd pmos_rvt l=20n nfin=2
n_ma11n m11 qi11 ma11n vss nmos_rvt l=20n nfin=2
n_me11n ma11n cb11 vss vss nmos_rvt l=20n nfin=2
n_mf11pa mf11 m11 vdd vdd pmos_rvt l=20n nfin=1
n_mf11pb mf11 clrb vdd vdd pmos_rvt l=20n nfin=1
n_mf11na mf11 m11 mf11n vss nmos_rvt l=20n nfin=1
n_mf11nb mf11n clrb vss vss nmos_rvt l=20n nfin=1
n_mk11p m11 mf11 mk11p vdd pmos_rvt l=20n nfin=1
n_mke11p mk11p cb11 vdd vdd pmos_rvt l=20n nfin=1
n_mk11n m11 mf11 mk11n vss nmos_rvt l=20n nfin=1
n_mke11n mk11n qb10 vss vss nmos_rvt l=20n nfin=1
n_sa11p sb11 m11 sa11p vdd pmos_rvt l=20n nfin=2
n_se11p sa11p cb11 vdd vdd pmos_rvt l=20n nfin=2
n_sa11n sb11 m11 sa11n vss nmos_rvt l=20n nfin=2
n_se11n sa11n qb10 vss vss nmos_rvt l=20n nfin=2
n_qi11pa qi11p sb11 vdd vdd pmos_rvt l=20n nfin=2
n_qi11pb qi11 clra qi11p vdd pmos_rvt l=20n nfin=2
n_qi11na qi11 sb11 vss vss nmos_rvt l=20n nfin=1
n_qi11nb qi11 clra vss vss nmos_rvt l=20n nfin=1
n_sk11p sb11 qi11 sk11p vdd pmos_rvt l=20n nfin=1
n_ske11p sk11p qb10 vdd vdd pmos_rvt l=20n nfin=1
n_sk11n sb11 qi11 sk11n vss nmos_rvt l=20n nfin=1
n_ske11n sk11n cb11 vss vss nmos_rvt l=20n nfin=1
n_qb11p qb11 qi11 vdd vdd pmos_rvt l=20n nfin=2
n_qb11n qb11 qi11 vss vss nmos_rvt l=20n nfin=2
n_o11p q11 qb11 vdd vdd pmos_rvt l=20n nfin=2
n_o11n q11 qb11 vss vss nmos_rvt l=20n nfin=2

* overflow flop, set on the last carry
n_cbvp cbv qb11 vdd vdd pmos_rvt l=20n nfin=2
n_cbvn cbv qb11 vss vss nmos_rvt l=20n nfin=2
n_mavp mv vss mavp vdd pmos_rvt l=20n nfin=2
n_mevp mavp qb11 vdd vdd pmos_rvt l=20n nfin=2
n_mavn mv vss mavn vss nmos_rvt l=20n nfin=2
n_mevn mavn cbv vss vss nmos_rvt l=20n nfin=2
n_mfvpa mfv mv vdd vdd pmos_rvt l=20n nfin=1
n_mfvpb mfv clrb vdd vdd pmos_rvt l=20n nfin=1
n_mfvna mfv mv mfvn vss nmos_rvt l=20n nfin=1
n_mfvnb mfvn clrb vss vss nmos_rvt l=20n nfin=1
n_mkvp mv mfv mkvp vdd pmos_rvt l=20n nfin=1
n_mkevp mkvp cbv vdd vdd pmos_rvt l=20n nfin=1
n_mkvn mv mfv mkvn vss nmos_rvt l=20n nfin=1
n_mkevn mkvn qb11 vss vss nmos_rvt l=20n nfin=1
n_savp sbv mv savp vdd pmos_rvt l=20n nfin=2
n_sevp savp cbv vdd vdd pmos_rvt l=20n nfin=2
n_savn sbv mv savn vss nmos_rvt l=20n nfin=2
n_sevn savn qb11 vss vss nmos_rvt l=20n nfin=2
n_qivpa qivp sbv vdd vdd pmos_rvt l=20n nfin=2
n_qivpb qiv clra qivp vdd pmos_rvt l=20n nfin=2
n_qivna qiv sbv vss vss nmos_rvt l=20n nfin=1
n_qivnb qiv clra vss vss nmos_rvt l=20n nfin=1
n_skvp sbv qiv skvp vdd pmos_rvt l=20n nfin=1
n_skevp skvp qb11 vdd vdd pmos_rvt l=20n nfin=1
n_skvn sbv qiv skvn vss nmos_rvt l=20n nfin=1
n_skevn skvn cbv vss vss nmos_rvt l=20n nfin=1
n_qbvp qbv qiv vdd vdd pmos_rvt l=20n nfin=2
n_qbvn qbv qiv vss vss nmos_rvt l=20n nfin=2
n_ovp ovf qbv vdd vdd pmos_rvt l=20n nfin=2
n_ovn ovf qbv vss vss nmos_rvt l=20n nfin=2

* wire loads
cw_clrb clrb 0 {0.15f*wire*cfac}
cw_clra clra 0 {0.15f*wire*cfac}
cw_cb0 cb0 0 {0.15f*wire*cfac}
cw_m0 m0 0 {0.15f*wire*cfac}
cw_mf0 mf0 0 {0.15f*wire*cfac}
cw_sb0 sb0 0 {0.15f*wire*cfac}
cw_qi0 qi0 0 {0.15f*wire*cfac}
cw_qb0 qb0 0 {0.15f*wire*cfac}
cw_ma0p ma0p 0 {0.15f*wire*cfac}
cw_ma0n ma0n 0 {0.15f*wire*cfac}
cw_mf0n mf0n 0 {0.15f*wire*cfac}
cw_mk0p mk0p 0 {0.15f*wire*cfac}
cw_mk0n mk0n 0 {0.15f*wire*cfac}
cw_sa0p sa0p 0 {0.15f*wire*cfac}
cw_sa0n sa0n 0 {0.15f*wire*cfac}
cw_qi0p qi0p 0 {0.15f*wire*cfac}
cw_sk0p sk0p 0 {0.15f*wire*cfac}
cw_sk0n sk0n 0 {0.15f*wire*cfac}
cw_cb1 cb1 0 {0.15f*wire*cfac}
cw_m1 m1 0 {0.15f*wire*cfac}
cw_mf1 mf1 0 {0.15f*wire*cfac}
cw_sb1 sb1 0 {0.15f*wire*cfac}
cw_qi1 qi1 0 {0.15f*wire*cfac}
cw_qb1 qb1 0 {0.15f*wire*cfac}
cw_ma1p ma1p 0 {0.15f*wire*cfac}
cw_ma1n ma1n 0 {0.15f*wire*cfac}
cw_mf1n mf1n 0 {0.15f*wire*cfac}
cw_mk1p mk1p 0 {0.15f*wire*cfac}
cw_mk1n mk1n 0 {0.15f*wire*cfac}
cw_sa1p sa1p 0 {0.15f*wire*cfac}
cw_sa1n sa1n 0 {0.15f*wire*cfac}
cw_qi1p qi1p 0 {0.15f*wire*cfac}
cw_sk1p sk1p 0 {0.15f*wire*cfac}
cw_sk1n sk1n 0 {0.15f*wire*cfac}
cw_cb2 cb2 0 {0.15f*wire*cfac}
cw_m2 m2 0 {0.15f*wire*cfac}
cw_mf2 mf2 0 {0.15f*wire*cfac}
cw_sb2 sb2 0 {0.15f*wire*cfac}
cw_qi2 qi2 0 {0.15f*wire*cfac}
cw_qb2 qb2 0 {0.15f*wire*cfac}
cw_ma2p ma2p 0 {0.15f*wire*cfac}
cw_ma2n ma2n 0 {0.15f*wire*cfac}
cw_mf2n mf2n 0 {0.15f*wire*cfac}
cw_mk2p mk2p 0 {0.15f*wire*cfac}
cw_mk2n mk2n 0 {0.15f*wire*cfac}
cw_sa2p sa2p 0 {0.15f*wire*cfac}
cw_sa2n sa2n 0 {0.15f*wire*cfac}
cw_qi2p qi2p 0 {0.15f*wire*cfac}
cw_sk2p sk2p 0 {0.15f*wire*cfac}
cw_sk2n sk2n 0 {0.15f*wire*cfac}
cw_cb3 cb3 0 {0.15f*wire*cfac}
cw_m3 m3 0 {0.15f*wire*cfac}
cw_mf3 mf3 0 {0.15f*wire*cfac}
cw_sb3 sb3 0 {0.15f*wire*cfac}
cw_qi3 qi3 0 {0.15f*wire*cfac}
cw_qb3 qb3 0 {0.15f*wire*cfac}
cw_ma3p ma3p 0 {0.15f*wire*cfac}
cw_ma3n ma3n 0 {0.15f*wire*cfac}
cw_mf3n mf3n 0 {0.15f*wire*cfac}
cw_mk3p mk3p 0 {0.15f*wire*cfac}
cw_mk3n mk3n 0 {0.15f*wire*cfac}
cw_sa3p sa3p 0 {0.15f*wire*cfac}
cw_sa3n sa3n 0 {0.15f*wire*cfac}
cw_qi3p qi3p 0 {0.15f*wire*cfac}
cw_sk3p sk3p 0 {0.15f*wire*cfac}
cw_sk3n sk3n 0 {0.15f*wire*cfac}
cw_cb4 cb4 0 {0.15f*wire*cfac}
cw_m4 m4 0 {0.15f*wire*cfac}
cw_mf4 mf4 0 {0.15f*wire*cfac}
cw_sb4 sb4 0 {0.15f*wire*cfac}
cw_qi4 qi4 0 {0.15f*wire*cfac}
cw_qb4 qb4 0 {0.15f*wire*cfac}
cw_ma4p ma4p 0 {0.15f*wire*cfac}
cw_ma4n ma4n 0 {0.15f*wire*cfac}
cw_mf4n mf4n 0 {0.15f*wire*cfac}
cw_mk4p mk4p 0 {0.15f*wire*cfac}
cw_mk4n mk4n 0 {0.15f*wire*cfac}
cw_sa4p sa4p 0 {0.15f*wire*cfac}
cw_sa4n sa4n 0 {0.15f*wire*cfac}
cw_qi4p qi4p 0 {0.15f*wire*cfac}
cw_sk4p sk4p 0 {0.15f*wire*cfac}
cw_sk4n sk4n 0 {0.15f*wire*cfac}
cw_cb5 cb5 0 {0.15f*wire*cfac}
cw_m5 m5 0 {0.15f*wire*cfac}
cw_mf5 mf5 0 {0.15f*wire*cfac}
cw_sb5 sb5 0 {0.15f*wire*cfac}
cw_qi5 qi5 0 {0.15f*wire*cfac}
cw_qb5 qb5 0 {0.15f*wire*cfac}
cw_ma5p ma5p 0 {0.15f*wire*cfac}
cw_ma5n ma5n 0 {0.15f*wire*cfac}
cw_mf5n mf5n 0 {0.15f*wire*cfac}
cw_mk5p mk5p 0 {0.15f*wire*cfac}
cw_mk5n mk5n 0 {0.15f*wire*cfac}
cw_sa5p sa5p 0 {0.15f*wire*cfac}
cw_sa5n sa5n 0 {0.15f*wire*cfac}
cw_qi5p qi5p 0 {0.15f*wire*cfac}
cw_sk5p sk5p 0 {0.15f*wire*cfac}
cw_sk5n sk5n 0 {0.15f*wire*cfac}
cw_cb6 cb6 0 {0.15f*wire*cfac}
cw_m6 m6 0 {0.15f*wire*cfac}
cw_mf6 mf6 0 {0.15f*wire*cfac}
cw_sb6 sb6 0 {0.15f*wire*cfac}
cw_qi6 qi6 0 {0.15f*wire*cfac}
cw_qb6 qb6 0 {0.15f*wire*cfac}
cw_ma6p ma6p 0 {0.15f*wire*cfac}
cw_ma6n ma6n 0 {0.15f*wire*cfac}
cw_mf6n mf6n 0 {0.15f*wire*cfac}
cw_mk6p mk6p 0 {0.15f*wire*cfac}
cw_mk6n mk6n 0 {0.15f*wire*cfac}
cw_sa6p sa6p 0 {0.15f*wire*cfac}
cw_sa6n sa6n 0 {0.15f*wire*cfac}
cw_qi6p qi6p 0 {0.15f*wire*cfac}
cw_sk6p sk6p 0 {0.15f*wire*cfac}
cw_sk6n sk6n 0 {0.15f*wire*cfac}
cw_cb7 cb7 0 {0.15f*wire*cfac}
cw_m7 m7 0 {0.15f*wire*cfac}
cw_mf7 mf7 0 {0.15f*wire*cfac}
cw_sb7 sb7 0 {0.15f*wire*cfac}
cw_qi7 qi7 0 {0.15f*wire*cfac}
cw_qb7 qb7 0 {0.15f*wire*cfac}
cw_ma7p ma7p 0 {0.15f*wire*cfac}
cw_ma7n ma7n 0 {0.15f*wire*cfac}
cw_mf7n mf7n 0 {0.15f*wire*cfac}
cw_mk7p mk7p 0 {0.15f*wire*cfac}
cw_mk7n mk7n 0 {0.15f*wire*cfac}
cw_sa7p sa7p 0 {0.15f*wire*cfac}
cw_sa7n sa7n 0 {0.15f*wire*cfac}
cw_qi7p qi7p 0 {0.15f*wire*cfac}
cw_sk7p sk7p 0 {0.15f*wire*cfac}
cw_sk7n sk7n 0 {0.15f*wire*cfac}
cw_cb8 cb8 0 {0.15f*wire*cfac}
cw_m8 m8 0 {0.15f*wire*cfac}
cw_mf8 mf8 0 {0.15f*wire*cfac}
cw_sb8 sb8 0 {0.15f*wire*cfac}
cw_qi8 qi8 0 {0.15f*wire*cfac}
cw_qb8 qb8 0 {0.15f*wire*cfac}
cw_ma8p ma8p 0 {0.15f*wire*cfac}
cw_ma8n ma8n 0 {0.15f*wire*cfac}
cw_mf8n mf8n 0 {0.15f*wire*cfac}
cw_mk8p mk8p 0 {0.15f*wire*cfac}
cw_mk8n mk8n 0 {0.15f*wire*cfac}
cw_sa8p sa8p 0 {0.15f*wire*cfac}
cw_sa8n sa8n 0 {0.15f*wire*cfac}
cw_qi8p qi8p 0 {0.15f*wire*cfac}
cw_sk8p sk8p 0 {0.15f*wire*cfac}
cw_sk8n sk8n 0 {0.15f*wire*cfac}
cw_cb9 cb9 0 {0.15f*wire*cfac}
cw_m9 m9 0 {0.15f*wire*cfac}
cw_mf9 mf9 0 {0.15f*wire*cfac}
cw_sb9 sb9 0 {0.15f*wire*cfac}
cw_qi9 qi9 0 {0.15f*wire*cfac}
cw_qb9 qb9 0 {0.15f*wire*cfac}
cw_ma9p ma9p 0 {0.15f*wire*cfac}
cw_ma9n ma9n 0 {0.15f*wire*cfac}
cw_mf9n mf9n 0 {0.15f*wire*cfac}
cw_mk9p mk9p 0 {0.15f*wire*cfac}
cw_mk9n mk9n 0 {0.15f*wire*cfac}
cw_sa9p sa9p 0 {0.15f*wire*cfac}
cw_sa9n sa9n 0 {0.15f*wire*cfac}
cw_qi9p qi9p 0 {0.15f*wire*cfac}
cw_sk9p sk9p 0 {0.15f*wire*cfac}
cw_sk9n sk9n 0 {0.15f*wire*cfac}
cw_cb10 cb10 0 {0.15f*wire*cfac}
cw_m10 m10 0 {0.15f*wire*cfac}
cw_mf10 mf10 0 {0.15f*wire*cfac}
cw_sb10 sb10 0 {0.15f*wire*cfac}
cw_qi10 qi10 0 {0.15f*wire*cfac}
cw_qb10 qb10 0 {0.15f*wire*cfac}
cw_ma10p ma10p 0 {0.15f*wire*cfac}
cw_ma10n ma10n 0 {0.15f*wire*cfac}
cw_mf10n mf10n 0 {0.15f*wire*cfac}
cw_mk10p mk10p 0 {0.15f*wire*cfac}
cw_mk10n mk10n 0 {0.15f*wire*cfac}
cw_sa10p sa10p 0 {0.15f*wire*cfac}
cw_sa10n sa10n 0 {0.15f*wire*cfac}
cw_qi10p qi10p 0 {0.15f*wire*cfac}
cw_sk10p sk10p 0 {0.15f*wire*cfac}
cw_sk10n sk10n 0 {0.15f*wire*cfac}
cw_cb11 cb11 0 {0.15f*wire*cfac}
cw_m11 m11 0 {0.15f*wire*cfac}
cw_mf11 mf11 0 {0.15f*wire*cfac}
cw_sb11 sb11 0 {0.15f*wire*cfac}
cw_qi11 qi11 0 {0.15f*wire*cfac}
cw_qb11 qb11 0 {0.15f*wire*cfac}
cw_ma11p ma11p 0 {0.15f*wire*cfac}
cw_ma11n ma11n 0 {0.15f*wire*cfac}
cw_mf11n mf11n 0 {0.15f*wire*cfac}
cw_mk11p mk11p 0 {0.15f*wire*cfac}
cw_mk11n mk11n 0 {0.15f*wire*cfac}
cw_sa11p sa11p 0 {0.15f*wire*cfac}
cw_sa11n sa11n 0 {0.15f*wire*cfac}
cw_qi11p qi11p 0 {0.15f*wire*cfac}
cw_sk11p sk11p 0 {0.15f*wire*cfac}
cw_sk11n sk11n 0 {0.15f*wire*cfac}
cw_cbv cbv 0 {0.15f*wire*cfac}
cw_mv mv 0 {0.15f*wire*cfac}
cw_mfv mfv 0 {0.15f*wire*cfac}
cw_sbv sbv 0 {0.15f*wire*cfac}
cw_qiv qiv 0 {0.15f*wire*cfac}
cw_qbv qbv 0 {0.15f*wire*cfac}
cw_mavp mavp 0 {0.15f*wire*cfac}
cw_mavn mavn 0 {0.15f*wire*cfac}
cw_mfvn mfvn 0 {0.15f*wire*cfac}
cw_mkvp mkvp 0 {0.15f*wire*cfac}
cw_mkvn mkvn 0 {0.15f*wire*cfac}
cw_savp savp 0 {0.15f*wire*cfac}
cw_savn savn 0 {0.15f*wire*cfac}
cw_qivp qivp 0 {0.15f*wire*cfac}
cw_skvp skvp 0 {0.15f*wire*cfac}
cw_skvn skvn 0 {0.15f*wire*cfac}
.ends counter

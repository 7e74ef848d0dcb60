* far-tap phase mux for the two samplers
.subckt phmux ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 sel2 sel1 sel0 swap cka ckb vdd vss

* select complements
n_sel2bp sel2b sel2 vdd vdd pmos_rvt l=20n nfin=1
n_sel2bn sel2b sel2 vss vss nmos_rvt l=20n nfin=1
n_sel1bp sel1b sel1 vdd vdd pmos_rvt l=20n nfin=1
n_sel1bn sel1b sel1 vss vss nmos_rvt l=20n nfin=1
n_sel0bp sel0b sel0 vdd vdd pmos_rvt l=20n nfin=1
n_sel0bn sel0b sel0 vss vss nmos_rvt l=20n nfin=1
n_swapbp swapb swap vdd vdd pmos_rvt l=20n nfin=1
n_swapbn swapb swap vss vss nmos_rvt l=20n nfin=1

* decode, db<i> is low for sel = i
n_d0p0 db0 sel2b vdd vdd pmos_rvt l=20n nfin=1
n_d0p1 db0 sel1b vdd vdd pmos_rvt l=20n nfin=1
n_d0p2 db0 sel0b vdd vdd pmos_rvt l=20n nfin=1
n_d0n0 db0 sel2b d0x vss nmos_rvt l=20n nfin=1
n_d0n1 d0x sel1b d0y vss nmos_rvt l=20n nfin=1
n_d0n2 d0y sel0b vss vss nmos_rvt l=20n nfin=1
n_d1p0 db1 sel2b vdd vdd pmos_rvt l=20n nfin=1
n_d1p1 db1 sel1b vdd vdd pmos_rvt l=20n nfin=1
n_d1p2 db1 sel0 vdd vdd pmos_rvt l=20n nfin=1
n_d1n0 db1 sel2b d1x vss nmos_rvt l=20n nfin=1
n_d1n1 d1x sel1b d1y vss nmos_rvt l=20n nfin=1
n_d1n2 d1y sel0 vss vss nmos_rvt l=20n nfin=1
n_d2p0 db2 sel2b vdd vdd pmos_rvt l=20n nfin=1
n_d2p1 db2 sel1 vdd vdd pmos_rvt l=20n nfin=1
n_d2p2 db2 sel0b vdd vdd pmos_rvt l=20n nfin=1
n_d2n0 db2 sel2b d2x vss nmos_rvt l=20n nfin=1
n_d2n1 d2x sel1 d2y vss nmos_rvt l=20n nfin=1
n_d2n2 d2y sel0b vss vss nmos_rvt l=20n nfin=1
n_d3p0 db3 sel2b vdd vdd pmos_rvt l=20n nfin=1
n_d3p1 db3 sel1 vdd vdd pmos_rvt l=20n nfin=1
n_d3p2 db3 sel0 vdd vdd pmos_rvt l=20n nfin=1
n_d3n0 db3 sel2b d3x vss nmos_rvt l=20n nfin=1
n_d3n1 d3x sel1 d3y vss nmos_rvt l=20n nfin=1
n_d3n2 d3y sel0 vss vss nmos_rvt l=20n nfin=1
n_d4p0 db4 sel2 vdd vdd pmos_rvt l=20n nfin=1
n_d4p1 db4 sel1b vdd vdd pmos_rvt l=20n nfin=1
n_d4p2 db4 sel0b vdd vdd pmos_rvt l=20n nfin=1
n_d4n0 db4 sel2 d4x vss nmos_rvt l=20n nfin=1
n_d4n1 d4x sel1b d4y vss nmos_rvt l=20n nfin=1
n_d4n2 d4y sel0b vss vss nmos_rvt l=20n nfin=1
n_d5p0 db5 sel2 vdd vdd pmos_rvt l=20n nfin=1
n_d5p1 db5 sel1b vdd vdd pmos_rvt l=20n nfin=1
n_d5p2 db5 sel0 vdd vdd pmos_rvt l=20n nfin=1
n_d5n0 db5 sel2 d5x vss nmos_rvt l=20n nfin=1
n_d5n1 d5x sel1b d5y vss nmos_rvt l=20n nfin=1
n_d5n2 d5y sel0 vss vss nmos_rvt l=20n nfin=1
n_d6p0 db6 sel2 vdd vdd pmos_rvt l=20n nfin=1
n_d6p1 db6 sel1 vdd vdd pmos_rvt l=20n nfin=1
n_d6p2 db6 sel0b vdd vdd pmos_rvt l=20n nfin=1
n_d6n0 db6 sel2 d6x vss nmos_rvt l=20n nfin=1
n_d6n1 d6x sel1 d6y vss nmos_rvt l=20n nfin=1
n_d6n2 d6y sel0b vss vss nmos_rvt l=20n nfin=1
n_d7p0 db7 sel2 vdd vdd pmos_rvt l=20n nfin=1
n_d7p1 db7 sel1 vdd vdd pmos_rvt l=20n nfin=1
n_d7p2 db7 sel0 vdd vdd pmos_rvt l=20n nfin=1
n_d7n0 db7 sel2 d7x vss nmos_rvt l=20n nfin=1
n_d7n1 d7x sel1 d7y vss nmos_rvt l=20n nfin=1
n_d7n2 d7y sel0 vss vss nmos_rvt l=20n nfin=1

* path enables, path A takes tap k-1 and path B tap k unless swapped
n_ea1pa1 ea1m db1 vdd vdd pmos_rvt l=20n nfin=1
n_ea1pa2 ea1m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea1pb1 ena1 db0 ea1m vdd pmos_rvt l=20n nfin=1
n_ea1pb2 ena1 swap ea1m vdd pmos_rvt l=20n nfin=1
n_ea1na1 ena1 db1 ea1a vss nmos_rvt l=20n nfin=1
n_ea1na2 ea1a swapb vss vss nmos_rvt l=20n nfin=1
n_ea1nb1 ena1 db0 ea1b vss nmos_rvt l=20n nfin=1
n_ea1nb2 ea1b swap vss vss nmos_rvt l=20n nfin=1
n_eb1pa1 eb1m db0 vdd vdd pmos_rvt l=20n nfin=1
n_eb1pa2 eb1m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb1pb1 enb1 db1 eb1m vdd pmos_rvt l=20n nfin=1
n_eb1pb2 enb1 swap eb1m vdd pmos_rvt l=20n nfin=1
n_eb1na1 enb1 db0 eb1a vss nmos_rvt l=20n nfin=1
n_eb1na2 eb1a swapb vss vss nmos_rvt l=20n nfin=1
n_eb1nb1 enb1 db1 eb1b vss nmos_rvt l=20n nfin=1
n_eb1nb2 eb1b swap vss vss nmos_rvt l=20n nfin=1
n_xa1p disa1 ena1 vdd vdd pmos_rvt l=20n nfin=1
n_xa1n disa1 ena1 vss vss nmos_rvt l=20n nfin=1
n_xb1p disb1 enb1 vdd vdd pmos_rvt l=20n nfin=1
n_xb1n disb1 enb1 vss vss nmos_rvt l=20n nfin=1
n_ea2pa1 ea2m db2 vdd vdd pmos_rvt l=20n nfin=1
n_ea2pa2 ea2m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea2pb1 ena2 db1 ea2m vdd pmos_rvt l=20n nfin=1
n_ea2pb2 ena2 swap ea2m vdd pmos_rvt l=20n nfin=1
n_ea2na1 ena2 db2 ea2a vss nmos_rvt l=20n nfin=1
n_ea2na2 ea2a swapb vss vss nmos_rvt l=20n nfin=1
n_ea2nb1 ena2 db1 ea2b vss nmos_rvt l=20n nfin=1
n_ea2nb2 ea2b swap vss vss nmos_rvt l=20n nfin=1
n_eb2pa1 eb2m db1 vdd vdd pmos_rvt l=20n nfin=1
n_eb2pa2 eb2m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb2pb1 enb2 db2 eb2m vdd pmos_rvt l=20n nfin=1
n_eb2pb2 enb2 swap eb2m vdd pmos_rvt l=20n nfin=1
n_eb2na1 enb2 db1 eb2a vss nmos_rvt l=20n nfin=1
n_eb2na2 eb2a swapb vss vss nmos_rvt l=20n nfin=1
n_eb2nb1 enb2 db2 eb2b vss nmos_rvt l=20n nfin=1
n_eb2nb2 eb2b swap vss vss nmos_rvt l=20n nfin=1
n_xa2p disa2 ena2 vdd vdd pmos_rvt l=20n nfin=1
n_xa2n disa2 ena2 vss vss nmos_rvt l=20n nfin=1
n_xb2p disb2 enb2 vdd vdd pmos_rvt l=20n nfin=1
n_xb2n disb2 enb2 vss vss nmos_rvt l=20n nfin=1
n_ea3pa1 ea3m db3 vdd vdd pmos_rvt l=20n nfin=1
n_ea3pa2 ea3m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea3pb1 ena3 db2 ea3m vdd pmos_rvt l=20n nfin=1
n_ea3pb2 ena3 swap ea3m vdd pmos_rvt l=20n nfin=1
n_ea3na1 ena3 db3 ea3a vss nmos_rvt l=20n nfin=1
n_ea3na2 ea3a swapb vss vss nmos_rvt l=20n nfin=1
n_ea3nb1 ena3 db2 ea3b vss nmos_rvt l=20n nfin=1
n_ea3nb2 ea3b swap vss vss nmos_rvt l=20n nfin=1
n_eb3pa1 eb3m db2 vdd vdd pmos_rvt l=20n nfin=1
n_eb3pa2 eb3m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb3pb1 enb3 db3 eb3m vdd pmos_rvt l=20n nfin=1
n_eb3pb2 enb3 swap eb3m vdd pmos_rvt l=20n nfin=1
n_eb3na1 enb3 db2 eb3a vss nmos_rvt l=20n nfin=1
n_eb3na2 eb3a swapb vss vss nmos_rvt l=20n nfin=1
n_eb3nb1 enb3 db3 eb3b vss nmos_rvt l=20n nfin=1
n_eb3nb2 eb3b swap vss vss nmos_rvt l=20n nfin=1
n_xa3p disa3 ena3 vdd vdd pmos_rvt l=20n nfin=1
n_xa3n disa3 ena3 vss vss nmos_rvt l=20n nfin=1
n_xb3p disb3 enb3 vdd vdd pmos_rvt l=20n nfin=1
n_xb3n disb3 enb3 vss vss nmos_rvt l=20n nfin=1
n_ea4pa1 ea4m db4 vdd vdd pmos_rvt l=20n nfin=1
n_ea4pa2 ea4m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea4pb1 ena4 db3 ea4m vdd pmos_rvt l=20n nfin=1
n_ea4pb2 ena4 swap ea4m vdd pmos_rvt l=20n nfin=1
n_ea4na1 ena4 db4 ea4a vss nmos_rvt l=20n nfin=1
n_ea4na2 ea4a swapb vss vss nmos_rvt l=20n nfin=1
n_ea4nb1 ena4 db3 ea4b vss nmos_rvt l=20n nfin=1
n_ea4nb2 ea4b swap vss vss nmos_rvt l=20n nfin=1
n_eb4pa1 eb4m db3 vdd vdd pmos_rvt l=20n nfin=1
n_eb4pa2 eb4m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb4pb1 enb4 db4 eb4m vdd pmos_rvt l=20n nfin=1
n_eb4pb2 enb4 swap eb4m vdd pmos_rvt l=20n nfin=1
n_eb4na1 enb4 db3 eb4a vss nmos_rvt l=20n nfin=1
n_eb4na2 eb4a swapb vss vss nmos_rvt l=20n nfin=1
n_eb4nb1 enb4 db4 eb4b vss nmos_rvt l=20n nfin=1
n_eb4nb2 eb4b swap vss vss nmos_rvt l=20n nfin=1
n_xa4p disa4 ena4 vdd vdd pmos_rvt l=20n nfin=1
n_xa4n disa4 ena4 vss vss nmos_rvt l=20n nfin=1
n_xb4p disb4 enb4 vdd vdd pmos_rvt l=20n nfin=1
n_xb4n disb4 enb4 vss vss nmos_rvt l=20n nfin=1
n_ea5pa1 ea5m db5 vdd vdd pmos_rvt l=20n nfin=1
n_ea5pa2 ea5m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea5pb1 ena5 db4 ea5m vdd pmos_rvt l=20n nfin=1
n_ea5pb2 ena5 swap ea5m vdd pmos_rvt l=20n nfin=1
n_ea5na1 ena5 db5 ea5a vss nmos_rvt l=20n nfin=1
n_ea5na2 ea5a swapb vss vss nmos_rvt l=20n nfin=1
n_ea5nb1 ena5 db4 ea5b vss nmos_rvt l=20n nfin=1
n_ea5nb2 ea5b swap vss vss nmos_rvt l=20n nfin=1
n_eb5pa1 eb5m db4 vdd vdd pmos_rvt l=20n nfin=1
n_eb5pa2 eb5m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb5pb1 enb5 db5 eb5m vdd pmos_rvt l=20n nfin=1
n_eb5pb2 enb5 swap eb5m vdd pmos_rvt l=20n nfin=1
n_eb5na1 enb5 db4 eb5a vss nmos_rvt l=20n nfin=1
n_eb5na2 eb5a swapb vss vss nmos_rvt l=20n nfin=1
n_eb5nb1 enb5 db5 eb5b vss nmos_rvt l=20n nfin=1
n_eb5nb2 eb5b swap vss vss nmos_rvt l=20n nfin=1
n_xa5p disa5 ena5 vdd vdd pmos_rvt l=20n nfin=1
n_xa5n disa5 ena5 vss vss nmos_rvt l=20n nfin=1
n_xb5p disb5 enb5 vdd vdd pmos_rvt l=20n nfin=1
n_xb5n disb5 enb5 vss vss nmos_rvt l=20n nfin=1
n_ea6pa1 ea6m db6 vdd vdd pmos_rvt l=20n nfin=1
n_ea6pa2 ea6m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea6pb1 ena6 db5 ea6m vdd pmos_rvt l=20n nfin=1
n_ea6pb2 ena6 swap ea6m vdd pmos_rvt l=20n nfin=1
n_ea6na1 ena6 db6 ea6a vss nmos_rvt l=20n nfin=1
n_ea6na2 ea6a swapb vss vss nmos_rvt l=20n nfin=1
n_ea6nb1 ena6 db5 ea6b vss nmos_rvt l=20n nfin=1
n_ea6nb2 ea6b swap vss vss nmos_rvt l=20n nfin=1
n_eb6pa1 eb6m db5 vdd vdd pmos_rvt l=20n nfin=1
n_eb6pa2 eb6m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb6pb1 enb6 db6 eb6m vdd pmos_rvt l=20n nfin=1
n_eb6pb2 enb6 swap eb6m vdd pmos_rvt l=20n nfin=1
n_eb6na1 enb6 db5 eb6a vss nmos_rvt l=20n nfin=1
n_eb6na2 eb6a swapb vss vss nmos_rvt l=20n nfin=1
n_eb6nb1 enb6 db6 eb6b vss nmos_rvt l=20n nfin=1
n_eb6nb2 eb6b swap vss vss nmos_rvt l=20n nfin=1
n_xa6p disa6 ena6 vdd vdd pmos_rvt l=20n nfin=1
n_xa6n disa6 ena6 vss vss nmos_rvt l=20n nfin=1
n_xb6p disb6 enb6 vdd vdd pmos_rvt l=20n nfin=1
n_xb6n disb6 enb6 vss vss nmos_rvt l=20n nfin=1
n_ea7pa1 ea7m db7 vdd vdd pmos_rvt l=20n nfin=1
n_ea7pa2 ea7m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea7pb1 ena7 db6 ea7m vdd pmos_rvt l=20n nfin=1
n_ea7pb2 ena7 swap ea7m vdd pmos_rvt l=20n nfin=1
n_ea7na1 ena7 db7 ea7a vss nmos_rvt l=20n nfin=1
n_ea7na2 ea7a swapb vss vss nmos_rvt l=20n nfin=1
n_ea7nb1 ena7 db6 ea7b vss nmos_rvt l=20n nfin=1
n_ea7nb2 ea7b swap vss vss nmos_rvt l=20n nfin=1
n_eb7pa1 eb7m db6 vdd vdd pmos_rvt l=20n nfin=1
n_eb7pa2 eb7m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb7pb1 enb7 db7 eb7m vdd pmos_rvt l=20n nfin=1
n_eb7pb2 enb7 swap eb7m vdd pmos_rvt l=20n nfin=1
n_eb7na1 enb7 db6 eb7a vss nmos_rvt l=20n nfin=1
n_eb7na2 eb7a swapb vss vss nmos_rvt l=20n nfin=1
n_eb7nb1 enb7 db7 eb7b vss nmos_rvt l=20n nfin=1
n_eb7nb2 eb7b swap vss vss nmos_rvt l=20n nfin=1
n_xa7p disa7 ena7 vdd vdd pmos_rvt l=20n nfin=1
n_xa7n disa7 ena7 vss vss nmos_rvt l=20n nfin=1
n_xb7p disb7 enb7 vdd vdd pmos_rvt l=20n nfin=1
n_xb7n disb7 enb7 vss vss nmos_rvt l=20n nfin=1
n_ea8pa1 ea8m db0 vdd vdd pmos_rvt l=20n nfin=1
n_ea8pa2 ea8m swapb vdd vdd pmos_rvt l=20n nfin=1
n_ea8pb1 ena8 db7 ea8m vdd pmos_rvt l=20n nfin=1
n_ea8pb2 ena8 swap ea8m vdd pmos_rvt l=20n nfin=1
n_ea8na1 ena8 db0 ea8a vss nmos_rvt l=20n nfin=1
n_ea8na2 ea8a swapb vss vss nmos_rvt l=20n nfin=1
n_ea8nb1 ena8 db7 ea8b vss nmos_rvt l=20n nfin=1
n_ea8nb2 ea8b swap vss vss nmos_rvt l=20n nfin=1
n_eb8pa1 eb8m db7 vdd vdd pmos_rvt l=20n nfin=1
n_eb8pa2 eb8m swapb vdd vdd pmos_rvt l=20n nfin=1
n_eb8pb1 enb8 db0 eb8m vdd pmos_rvt l=20n nfin=1
n_eb8pb2 enb8 swap eb8m vdd pmos_rvt l=20n nfin=1
n_eb8na1 enb8 db7 eb8a vss nmos_rvt l=20n nfin=1
n_eb8na2 eb8a swapb vss vss nmos_rvt l=20n nfin=1
n_eb8nb1 enb8 db0 eb8b vss nmos_rvt l=20n nfin=1
n_eb8nb2 eb8b swap vss vss nmos_rvt l=20n nfin=1
n_xa8p disa8 ena8 vdd vdd pmos_rvt l=20n nfin=1
n_xa8n disa8 ena8 vss vss nmos_rvt l=20n nfin=1
n_xb8p disb8 enb8 vdd vdd pmos_rvt l=20n nfin=1
n_xb8n disb8 enb8 vss vss nmos_rvt l=20n nfin=1

* tap 1
n_i1p pb1 ph1 vdd vdd pmos_rvt l=20n nfin=16
n_i1n pb1 ph1 vss vss nmos_rvt l=20n nfin=128   $ sets the trip on the slow far-tap edge, about 0.05 ps a mV, and swap cannot cancel it
n_a1p busa pb1 a1p vdd pmos_rvt l=20n nfin=32   $ pulls the bus up on the measured edge
n_a1pe a1p disa1 vdd vdd pmos_rvt l=20n nfin=32
n_a1n busa pb1 a1n vss nmos_rvt l=20n nfin=8
n_a1ne a1n ena1 vss vss nmos_rvt l=20n nfin=8
n_b1p busb pb1 b1p vdd pmos_rvt l=20n nfin=32
n_b1pe b1p disb1 vdd vdd pmos_rvt l=20n nfin=32
n_b1n busb pb1 b1n vss nmos_rvt l=20n nfin=8
n_b1ne b1n enb1 vss vss nmos_rvt l=20n nfin=8

* tap 2
n_i2p pb2 ph2 vdd vdd pmos_rvt l=20n nfin=16
n_i2n pb2 ph2 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a2p busa pb2 a2p vdd pmos_rvt l=20n nfin=32
n_a2pe a2p disa2 vdd vdd pmos_rvt l=20n nfin=32
n_a2n busa pb2 a2n vss nmos_rvt l=20n nfin=8
n_a2ne a2n ena2 vss vss nmos_rvt l=20n nfin=8
n_b2p busb pb2 b2p vdd pmos_rvt l=20n nfin=32
n_b2pe b2p disb2 vdd vdd pmos_rvt l=20n nfin=32
n_b2n busb pb2 b2n vss nmos_rvt l=20n nfin=8
n_b2ne b2n enb2 vss vss nmos_rvt l=20n nfin=8

* tap 3
n_i3p pb3 ph3 vdd vdd pmos_rvt l=20n nfin=16
n_i3n pb3 ph3 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a3p busa pb3 a3p vdd pmos_rvt l=20n nfin=32
n_a3pe a3p disa3 vdd vdd pmos_rvt l=20n nfin=32
n_a3n busa pb3 a3n vss nmos_rvt l=20n nfin=8
n_a3ne a3n ena3 vss vss nmos_rvt l=20n nfin=8
n_b3p busb pb3 b3p vdd pmos_rvt l=20n nfin=32
n_b3pe b3p disb3 vdd vdd pmos_rvt l=20n nfin=32
n_b3n busb pb3 b3n vss nmos_rvt l=20n nfin=8
n_b3ne b3n enb3 vss vss nmos_rvt l=20n nfin=8

* tap 4
n_i4p pb4 ph4 vdd vdd pmos_rvt l=20n nfin=16
n_i4n pb4 ph4 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a4p busa pb4 a4p vdd pmos_rvt l=20n nfin=32
n_a4pe a4p disa4 vdd vdd pmos_rvt l=20n nfin=32
n_a4n busa pb4 a4n vss nmos_rvt l=20n nfin=8
n_a4ne a4n ena4 vss vss nmos_rvt l=20n nfin=8
n_b4p busb pb4 b4p vdd pmos_rvt l=20n nfin=32
n_b4pe b4p disb4 vdd vdd pmos_rvt l=20n nfin=32
n_b4n busb pb4 b4n vss nmos_rvt l=20n nfin=8
n_b4ne b4n enb4 vss vss nmos_rvt l=20n nfin=8

* tap 5
n_i5p pb5 ph5 vdd vdd pmos_rvt l=20n nfin=16
n_i5n pb5 ph5 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a5p busa pb5 a5p vdd pmos_rvt l=20n nfin=32
n_a5pe a5p disa5 vdd vdd pmos_rvt l=20n nfin=32
n_a5n busa pb5 a5n vss nmos_rvt l=20n nfin=8
n_a5ne a5n ena5 vss vss nmos_rvt l=20n nfin=8
n_b5p busb pb5 b5p vdd pmos_rvt l=20n nfin=32
n_b5pe b5p disb5 vdd vdd pmos_rvt l=20n nfin=32
n_b5n busb pb5 b5n vss nmos_rvt l=20n nfin=8
n_b5ne b5n enb5 vss vss nmos_rvt l=20n nfin=8

* tap 6
n_i6p pb6 ph6 vdd vdd pmos_rvt l=20n nfin=16
n_i6n pb6 ph6 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a6p busa pb6 a6p vdd pmos_rvt l=20n nfin=32
n_a6pe a6p disa6 vdd vdd pmos_rvt l=20n nfin=32
n_a6n busa pb6 a6n vss nmos_rvt l=20n nfin=8
n_a6ne a6n ena6 vss vss nmos_rvt l=20n nfin=8
n_b6p busb pb6 b6p vdd pmos_rvt l=20n nfin=32
n_b6pe b6p disb6 vdd vdd pmos_rvt l=20n nfin=32
n_b6n busb pb6 b6n vss nmos_rvt l=20n nfin=8
n_b6ne b6n enb6 vss vss nmos_rvt l=20n nfin=8

* tap 7
n_i7p pb7 ph7 vdd vdd pmos_rvt l=20n nfin=16
n_i7n pb7 ph7 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a7p busa pb7 a7p vdd pmos_rvt l=20n nfin=32
n_a7pe a7p disa7 vdd vdd pmos_rvt l=20n nfin=32
n_a7n busa pb7 a7n vss nmos_rvt l=20n nfin=8
n_a7ne a7n ena7 vss vss nmos_rvt l=20n nfin=8
n_b7p busb pb7 b7p vdd pmos_rvt l=20n nfin=32
n_b7pe b7p disb7 vdd vdd pmos_rvt l=20n nfin=32
n_b7n busb pb7 b7n vss nmos_rvt l=20n nfin=8
n_b7ne b7n enb7 vss vss nmos_rvt l=20n nfin=8

* tap 8
n_i8p pb8 ph8 vdd vdd pmos_rvt l=20n nfin=16
n_i8n pb8 ph8 vss vss nmos_rvt l=20n nfin=128   $ as tap 1
n_a8p busa pb8 a8p vdd pmos_rvt l=20n nfin=32
n_a8pe a8p disa8 vdd vdd pmos_rvt l=20n nfin=32
n_a8n busa pb8 a8n vss nmos_rvt l=20n nfin=8
n_a8ne a8n ena8 vss vss nmos_rvt l=20n nfin=8
n_b8p busb pb8 b8p vdd pmos_rvt l=20n nfin=32
n_b8pe b8p disb8 vdd vdd pmos_rvt l=20n nfin=32
n_b8n busb pb8 b8n vss nmos_rvt l=20n nfin=8
n_b8ne b8n enb8 vss vss nmos_rvt l=20n nfin=8

* path A driver
n_da1p drva busa vdd vdd pmos_rvt l=20n nfin=6
n_da1n drva busa vss vss nmos_rvt l=20n nfin=6
n_da2p cka drva vdd vdd pmos_rvt l=20n nfin=12
n_da2n cka drva vss vss nmos_rvt l=20n nfin=12

* path B driver
n_db1p drvb busb vdd vdd pmos_rvt l=20n nfin=6
n_db1n drvb busb vss vss nmos_rvt l=20n nfin=6
n_db2p ckb drvb vdd vdd pmos_rvt l=20n nfin=12
n_db2n ckb drvb vss vss nmos_rvt l=20n nfin=12

* wire loads
cw_sel2b sel2b 0 {0.15f*wire*cfac}
cw_sel1b sel1b 0 {0.15f*wire*cfac}
cw_sel0b sel0b 0 {0.15f*wire*cfac}
cw_swapb swapb 0 {0.15f*wire*cfac}
cw_db0 db0 0 {0.15f*wire*cfac}
cw_d0x d0x 0 {0.15f*wire*cfac}
cw_d0y d0y 0 {0.15f*wire*cfac}
cw_db1 db1 0 {0.15f*wire*cfac}
cw_d1x d1x 0 {0.15f*wire*cfac}
cw_d1y d1y 0 {0.15f*wire*cfac}
cw_db2 db2 0 {0.15f*wire*cfac}
cw_d2x d2x 0 {0.15f*wire*cfac}
cw_d2y d2y 0 {0.15f*wire*cfac}
cw_db3 db3 0 {0.15f*wire*cfac}
cw_d3x d3x 0 {0.15f*wire*cfac}
cw_d3y d3y 0 {0.15f*wire*cfac}
cw_db4 db4 0 {0.15f*wire*cfac}
cw_d4x d4x 0 {0.15f*wire*cfac}
cw_d4y d4y 0 {0.15f*wire*cfac}
cw_db5 db5 0 {0.15f*wire*cfac}
cw_d5x d5x 0 {0.15f*wire*cfac}
cw_d5y d5y 0 {0.15f*wire*cfac}
cw_db6 db6 0 {0.15f*wire*cfac}
cw_d6x d6x 0 {0.15f*wire*cfac}
cw_d6y d6y 0 {0.15f*wire*cfac}
cw_db7 db7 0 {0.15f*wire*cfac}
cw_d7x d7x 0 {0.15f*wire*cfac}
cw_d7y d7y 0 {0.15f*wire*cfac}
cw_ea1m ea1m 0 {0.15f*wire*cfac}
cw_ea1a ea1a 0 {0.15f*wire*cfac}
cw_ea1b ea1b 0 {0.15f*wire*cfac}
cw_eb1m eb1m 0 {0.15f*wire*cfac}
cw_eb1a eb1a 0 {0.15f*wire*cfac}
cw_eb1b eb1b 0 {0.15f*wire*cfac}
cw_ena1 ena1 0 {0.15f*wire*cfac}
cw_enb1 enb1 0 {0.15f*wire*cfac}
cw_disa1 disa1 0 {0.15f*wire*cfac}
cw_disb1 disb1 0 {0.15f*wire*cfac}
cw_ea2m ea2m 0 {0.15f*wire*cfac}
cw_ea2a ea2a 0 {0.15f*wire*cfac}
cw_ea2b ea2b 0 {0.15f*wire*cfac}
cw_eb2m eb2m 0 {0.15f*wire*cfac}
cw_eb2a eb2a 0 {0.15f*wire*cfac}
cw_eb2b eb2b 0 {0.15f*wire*cfac}
cw_ena2 ena2 0 {0.15f*wire*cfac}
cw_enb2 enb2 0 {0.15f*wire*cfac}
cw_disa2 disa2 0 {0.15f*wire*cfac}
cw_disb2 disb2 0 {0.15f*wire*cfac}
cw_ea3m ea3m 0 {0.15f*wire*cfac}
cw_ea3a ea3a 0 {0.15f*wire*cfac}
cw_ea3b ea3b 0 {0.15f*wire*cfac}
cw_eb3m eb3m 0 {0.15f*wire*cfac}
cw_eb3a eb3a 0 {0.15f*wire*cfac}
cw_eb3b eb3b 0 {0.15f*wire*cfac}
cw_ena3 ena3 0 {0.15f*wire*cfac}
cw_enb3 enb3 0 {0.15f*wire*cfac}
cw_disa3 disa3 0 {0.15f*wire*cfac}
cw_disb3 disb3 0 {0.15f*wire*cfac}
cw_ea4m ea4m 0 {0.15f*wire*cfac}
cw_ea4a ea4a 0 {0.15f*wire*cfac}
cw_ea4b ea4b 0 {0.15f*wire*cfac}
cw_eb4m eb4m 0 {0.15f*wire*cfac}
cw_eb4a eb4a 0 {0.15f*wire*cfac}
cw_eb4b eb4b 0 {0.15f*wire*cfac}
cw_ena4 ena4 0 {0.15f*wire*cfac}
cw_enb4 enb4 0 {0.15f*wire*cfac}
cw_disa4 disa4 0 {0.15f*wire*cfac}
cw_disb4 disb4 0 {0.15f*wire*cfac}
cw_ea5m ea5m 0 {0.15f*wire*cfac}
cw_ea5a ea5a 0 {0.15f*wire*cfac}
cw_ea5b ea5b 0 {0.15f*wire*cfac}
cw_eb5m eb5m 0 {0.15f*wire*cfac}
cw_eb5a eb5a 0 {0.15f*wire*cfac}
cw_eb5b eb5b 0 {0.15f*wire*cfac}
cw_ena5 ena5 0 {0.15f*wire*cfac}
cw_enb5 enb5 0 {0.15f*wire*cfac}
cw_disa5 disa5 0 {0.15f*wire*cfac}
cw_disb5 disb5 0 {0.15f*wire*cfac}
cw_ea6m ea6m 0 {0.15f*wire*cfac}
cw_ea6a ea6a 0 {0.15f*wire*cfac}
cw_ea6b ea6b 0 {0.15f*wire*cfac}
cw_eb6m eb6m 0 {0.15f*wire*cfac}
cw_eb6a eb6a 0 {0.15f*wire*cfac}
cw_eb6b eb6b 0 {0.15f*wire*cfac}
cw_ena6 ena6 0 {0.15f*wire*cfac}
cw_enb6 enb6 0 {0.15f*wire*cfac}
cw_disa6 disa6 0 {0.15f*wire*cfac}
cw_disb6 disb6 0 {0.15f*wire*cfac}
cw_ea7m ea7m 0 {0.15f*wire*cfac}
cw_ea7a ea7a 0 {0.15f*wire*cfac}
cw_ea7b ea7b 0 {0.15f*wire*cfac}
cw_eb7m eb7m 0 {0.15f*wire*cfac}
cw_eb7a eb7a 0 {0.15f*wire*cfac}
cw_eb7b eb7b 0 {0.15f*wire*cfac}
cw_ena7 ena7 0 {0.15f*wire*cfac}
cw_enb7 enb7 0 {0.15f*wire*cfac}
cw_disa7 disa7 0 {0.15f*wire*cfac}
cw_disb7 disb7 0 {0.15f*wire*cfac}
cw_ea8m ea8m 0 {0.15f*wire*cfac}
cw_ea8a ea8a 0 {0.15f*wire*cfac}
cw_ea8b ea8b 0 {0.15f*wire*cfac}
cw_eb8m eb8m 0 {0.15f*wire*cfac}
cw_eb8a eb8a 0 {0.15f*wire*cfac}
cw_eb8b eb8b 0 {0.15f*wire*cfac}
cw_ena8 ena8 0 {0.15f*wire*cfac}
cw_enb8 enb8 0 {0.15f*wire*cfac}
cw_disa8 disa8 0 {0.15f*wire*cfac}
cw_disb8 disb8 0 {0.15f*wire*cfac}
cw_a1p a1p 0 {0.15f*wire*cfac}
cw_a1n a1n 0 {0.15f*wire*cfac}
cw_b1p b1p 0 {0.15f*wire*cfac}
cw_b1n b1n 0 {0.15f*wire*cfac}
cw_pb1 pb1 0 {0.15f*wire*cfac}
cw_a2p a2p 0 {0.15f*wire*cfac}
cw_a2n a2n 0 {0.15f*wire*cfac}
cw_b2p b2p 0 {0.15f*wire*cfac}
cw_b2n b2n 0 {0.15f*wire*cfac}
cw_pb2 pb2 0 {0.15f*wire*cfac}
cw_a3p a3p 0 {0.15f*wire*cfac}
cw_a3n a3n 0 {0.15f*wire*cfac}
cw_b3p b3p 0 {0.15f*wire*cfac}
cw_b3n b3n 0 {0.15f*wire*cfac}
cw_pb3 pb3 0 {0.15f*wire*cfac}
cw_a4p a4p 0 {0.15f*wire*cfac}
cw_a4n a4n 0 {0.15f*wire*cfac}
cw_b4p b4p 0 {0.15f*wire*cfac}
cw_b4n b4n 0 {0.15f*wire*cfac}
cw_pb4 pb4 0 {0.15f*wire*cfac}
cw_a5p a5p 0 {0.15f*wire*cfac}
cw_a5n a5n 0 {0.15f*wire*cfac}
cw_b5p b5p 0 {0.15f*wire*cfac}
cw_b5n b5n 0 {0.15f*wire*cfac}
cw_pb5 pb5 0 {0.15f*wire*cfac}
cw_a6p a6p 0 {0.15f*wire*cfac}
cw_a6n a6n 0 {0.15f*wire*cfac}
cw_b6p b6p 0 {0.15f*wire*cfac}
cw_b6n b6n 0 {0.15f*wire*cfac}
cw_pb6 pb6 0 {0.15f*wire*cfac}
cw_a7p a7p 0 {0.15f*wire*cfac}
cw_a7n a7n 0 {0.15f*wire*cfac}
cw_b7p b7p 0 {0.15f*wire*cfac}
cw_b7n b7n 0 {0.15f*wire*cfac}
cw_pb7 pb7 0 {0.15f*wire*cfac}
cw_a8p a8p 0 {0.15f*wire*cfac}
cw_a8n a8n 0 {0.15f*wire*cfac}
cw_b8p b8p 0 {0.15f*wire*cfac}
cw_b8n b8n 0 {0.15f*wire*cfac}
cw_pb8 pb8 0 {0.15f*wire*cfac}
cw_busa busa 0 {0.15f*wire*cfac}
cw_drva drva 0 {0.15f*wire*cfac}
cw_busb busb 0 {0.15f*wire*cfac}
cw_drvb drvb 0 {0.15f*wire*cfac}
.ends phmux

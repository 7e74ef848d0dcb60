* phmux: path delays, A/B skew in both swap orders, own delay sigma of a tap
vdd vdd 0 pwl(0 0 100p {vdd})

* far taps at 4 GHz, T/8 apart: tap 4 of each phase's spine (odd phases invert once more)
vs1 s1 0 pulse(0 {vdd} 31.25p 15p 15p 110p 250p)
n_s1p g1 s1 vdd vdd pmos_rvt l=20n nfin=6
n_s1n g1 s1 0 0 nmos_rvt l=20n nfin=4
xspine1 g1 near1a near1b near1c ph1 vdd 0 spine_inv
vs2 s2 0 pulse({vdd} 0 62.5p 15p 15p 110p 250p)
n_s2p g2 s2 vdd vdd pmos_rvt l=20n nfin=6
n_s2n g2 s2 0 0 nmos_rvt l=20n nfin=4
xspine2 g2 near2a near2b near2c ph2 vdd 0 spine
vs3 s3 0 pulse(0 {vdd} 93.75p 15p 15p 110p 250p)
n_s3p g3 s3 vdd vdd pmos_rvt l=20n nfin=6
n_s3n g3 s3 0 0 nmos_rvt l=20n nfin=4
xspine3 g3 near3a near3b near3c ph3 vdd 0 spine_inv
vs4 s4 0 pulse({vdd} 0 125p 15p 15p 110p 250p)
n_s4p g4 s4 vdd vdd pmos_rvt l=20n nfin=6
n_s4n g4 s4 0 0 nmos_rvt l=20n nfin=4
xspine4 g4 near4a near4b near4c ph4 vdd 0 spine
vs5 s5 0 pulse(0 {vdd} 156.25p 15p 15p 110p 250p)
n_s5p g5 s5 vdd vdd pmos_rvt l=20n nfin=6
n_s5n g5 s5 0 0 nmos_rvt l=20n nfin=4
xspine5 g5 near5a near5b near5c ph5 vdd 0 spine_inv
vs6 s6 0 pulse({vdd} 0 187.5p 15p 15p 110p 250p)
n_s6p g6 s6 vdd vdd pmos_rvt l=20n nfin=6
n_s6n g6 s6 0 0 nmos_rvt l=20n nfin=4
xspine6 g6 near6a near6b near6c ph6 vdd 0 spine
vs7 s7 0 pulse(0 {vdd} 218.75p 15p 15p 110p 250p)
n_s7p g7 s7 vdd vdd pmos_rvt l=20n nfin=6
n_s7n g7 s7 0 0 nmos_rvt l=20n nfin=4
xspine7 g7 near7a near7b near7c ph7 vdd 0 spine_inv
vs8 s8 0 pulse({vdd} 0 250p 15p 15p 110p 250p)
n_s8p g8 s8 vdd vdd pmos_rvt l=20n nfin=6
n_s8n g8 s8 0 0 nmos_rvt l=20n nfin=4
xspine8 g8 near8a near8b near8c ph8 vdd 0 spine

* static selects through a source resistance
vsel2 sel2s 0 0
vsel1 sel1s 0 0
vsel0 sel0s 0 0
vswap swaps 0 0
rsel2 sel2s sel2 1k
rsel1 sel1s sel1 1k
rsel0 sel0s sel0 1k
rswap swaps swap 1k

xdut ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 sel2 sel1 sel0 swap cka ckb vdd 0 phmux

* each output loaded with the gate area of a sampler's clock pin (22 fins)
n_lap la cka vdd vdd pmos_rvt l=20n nfin=11
n_lan la cka 0 0 nmos_rvt l=20n nfin=11
n_lbp lb ckb vdd vdd pmos_rvt l=20n nfin=11
n_lbn lb ckb 0 0 nmos_rvt l=20n nfin=11

.control
* Every transient starts from uic on a supply ramp, because the DC operating point
* of the whole deck does not always converge. Scalars live in control variables,
* since every transient starts a new plot.
tran 1p 120p uic
let supply = v(vdd)[length(v(vdd)) - 1]
let mid = supply / 2
set vd = "$&supply"
set half = "$&mid"
set fails = 0

* every path once, selects in the plain order
foreach sw 0
  foreach sel 0 1 2 3 4 5 6 7
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the path sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    echo "delay_a_ph$&tapa = $&dla"
    echo "delay_b_ph$&tapb = $&dlb"
  end
end

* tap 1 against a one-sigma threshold shift of each of its devices (path B carries it at sel 0, path A when swapped)
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 base at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    set base = "$&dlb"
  end
end
alter @n.xdut.n_i1p[delvtrand] = 0.00500
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dlb - $base
    set sens_b0 = "$&change"
    echo "sens_b_n_i1p = $&change"
  end
end
alter @n.xdut.n_i1p[delvtrand] = 0
alter @n.xdut.n_i1n[delvtrand] = 0.00177
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dlb - $base
    set sens_b1 = "$&change"
    echo "sens_b_n_i1n = $&change"
  end
end
alter @n.xdut.n_i1n[delvtrand] = 0
alter @n.xdut.n_b1p[delvtrand] = 0.00354
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dlb - $base
    set sens_b2 = "$&change"
    echo "sens_b_n_b1p = $&change"
  end
end
alter @n.xdut.n_b1p[delvtrand] = 0
alter @n.xdut.n_b1pe[delvtrand] = 0.00354
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dlb - $base
    set sens_b3 = "$&change"
    echo "sens_b_n_b1pe = $&change"
  end
end
alter @n.xdut.n_b1pe[delvtrand] = 0
alter @n.xdut.n_b1n[delvtrand] = 0.00707
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dlb - $base
    set sens_b4 = "$&change"
    echo "sens_b_n_b1n = $&change"
  end
end
alter @n.xdut.n_b1n[delvtrand] = 0
alter @n.xdut.n_b1ne[delvtrand] = 0.00707
foreach sw 0
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dlb - $base
    set sens_b5 = "$&change"
    echo "sens_b_n_b1ne = $&change"
  end
end
alter @n.xdut.n_b1ne[delvtrand] = 0
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 base at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    set base = "$&dla"
  end
end
alter @n.xdut.n_i1p[delvtrand] = 0.00500
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dla - $base
    set sens_a0 = "$&change"
    echo "sens_a_n_i1p = $&change"
  end
end
alter @n.xdut.n_i1p[delvtrand] = 0
alter @n.xdut.n_i1n[delvtrand] = 0.00177
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dla - $base
    set sens_a1 = "$&change"
    echo "sens_a_n_i1n = $&change"
  end
end
alter @n.xdut.n_i1n[delvtrand] = 0
alter @n.xdut.n_a1p[delvtrand] = 0.00354
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dla - $base
    set sens_a2 = "$&change"
    echo "sens_a_n_a1p = $&change"
  end
end
alter @n.xdut.n_a1p[delvtrand] = 0
alter @n.xdut.n_a1pe[delvtrand] = 0.00354
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dla - $base
    set sens_a3 = "$&change"
    echo "sens_a_n_a1pe = $&change"
  end
end
alter @n.xdut.n_a1pe[delvtrand] = 0
alter @n.xdut.n_a1n[delvtrand] = 0.00707
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dla - $base
    set sens_a4 = "$&change"
    echo "sens_a_n_a1n = $&change"
  end
end
alter @n.xdut.n_a1n[delvtrand] = 0
alter @n.xdut.n_a1ne[delvtrand] = 0.00707
foreach sw 1
  foreach sel 0
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the tap 1 sweep at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    let change = dla - $base
    set sens_a5 = "$&change"
    echo "sens_a_n_a1ne = $&change"
  end
end
alter @n.xdut.n_a1ne[delvtrand] = 0
* the input inverter serves both orders, each path device only one
let own = 0.5 * sqrt(($sens_a0 + $sens_b0)^2 + ($sens_a1 + $sens_b1)^2 + ($sens_a2)^2 + ($sens_a3)^2 + ($sens_a4)^2 + ($sens_a5)^2 + ($sens_b2)^2 + ($sens_b3)^2 + ($sens_b4)^2 + ($sens_b5)^2)
echo "tap_delay_sigma = $&own"

* one seeded draw on every signal device, 20 mV/sqrt(nfin), seed 11
setseed 11
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i1p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i1n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a1p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a1pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a1n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a1ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b1p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b1pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b1n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b1ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i2p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i2n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a2p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a2pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a2n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a2ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b2p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b2pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b2n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b2ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i3p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i3n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a3p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a3pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a3n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a3ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b3p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b3pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b3n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b3ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i4p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i4n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a4p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a4pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a4n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a4ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b4p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b4pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b4n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b4ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i5p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i5n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a5p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a5pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a5n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a5ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b5p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b5pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b5n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b5ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i6p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i6n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a6p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a6pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a6n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a6ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b6p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b6pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b6n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b6ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i7p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i7n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a7p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a7pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a7n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a7ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b7p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b7pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b7n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b7ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00500
alter @n.xdut.n_i8p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00177
alter @n.xdut.n_i8n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a8p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_a8pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a8n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_a8ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b8p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00354
alter @n.xdut.n_b8pe[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b8n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00707
alter @n.xdut.n_b8ne[delvtrand] = $&draw
let draw = sgauss(0) * 0.00816
alter @n.xdut.n_da1p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00816
alter @n.xdut.n_da1n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00577
alter @n.xdut.n_da2p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00577
alter @n.xdut.n_da2n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00816
alter @n.xdut.n_db1p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00816
alter @n.xdut.n_db1n[delvtrand] = $&draw
let draw = sgauss(0) * 0.00577
alter @n.xdut.n_db2p[delvtrand] = $&draw
let draw = sgauss(0) * 0.00577
alter @n.xdut.n_db2n[delvtrand] = $&draw
foreach sel 0 1 2 3 4 5 6 7
  foreach sw 0 1
    let s2 = floor($sel / 4)
    let s1 = floor($sel / 2) - 2 * s2
    let s0 = $sel - 2 * floor($sel / 2)
    alter vsel2 dc = s2 * $vd
    alter vsel1 dc = s1 * $vd
    alter vsel0 dc = s0 * $vd
    alter vswap dc = $sw * $vd
    tran 1p 0.72n uic
    let early = $sel
    if early = 0
      let early = 8
    end
    let late = $sel + 1
    if $sw = 0
      let tapa = early
      let tapb = late
    else
      let tapa = late
      let tapb = early
    end
    let tpa = -1
    let tpb = -1
    let tca = -1
    let tcb = -1
    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p
    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p
    meas tran tca when v(cka)=$half rise=1 td=$&tpa
    meas tran tcb when v(ckb)=$half rise=1 td=$&tpb
    let dla = (tca - tpa) * 1e12
    let dlb = (tcb - tpb) * 1e12
    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200
      let failed = $fails + 1
      set fails = "$&failed"
      echo bench error: a crossing is missing in the mismatch draw at sel $sel swap $sw
      let dla = 1e6
      let dlb = 1e6
    end
    if $sw = 0
      let skew = dlb - dla
      set plain = "$&skew"
    else
      let skew = dla - dlb
      let plain = $plain
      let mean = (plain + skew) / 2
      echo "skew_plain_sel$sel = $&plain"
      echo "skew_swapped_sel$sel = $&skew"
      echo "skew_mean_sel$sel = $&mean"
    end
  end
end
echo "meas_failures = $fails"
echo "analysis done"
.endc

* sampler: threshold, 1 mV resolution, decision time against overdrive, kickback charge on d
vdd vdd 0 {vdd}

* 4 GHz clock through a driver like the mux output stage, high from about 150 to 260 ps of each cycle
vck ck0 0 pulse({vdd} 0 0 15p 15p 110p 250p)
n_c1p ck1 ck0 vdd vdd pmos_rvt l=20n nfin=6
n_c1n ck1 ck0 0 0 nmos_rvt l=20n nfin=6
n_c2p ck ck1 vdd vdd pmos_rvt l=20n nfin=12
n_c2n ck ck1 0 0 nmos_rvt l=20n nfin=12

* d is mid-rail plus a step offset that changes while ck is low, through about the
* output resistance of the helper buffer
vstep step 0 pwl(0 0.1 2.9e-10 0.1 3.1e-10 -0.1 5.4e-10 -0.1 5.6e-10 -0.008 7.9e-10 -0.008 8.1e-10 -0.007 1.04e-09 -0.007 1.06e-09 -0.006 1.29e-09 -0.006 1.31e-09 -0.005 1.54e-09 -0.005 1.56e-09 -0.004 1.79e-09 -0.004 1.81e-09 -0.003 2.04e-09 -0.003 2.06e-09 -0.002 2.29e-09 -0.002 2.31e-09 -0.001 2.54e-09 -0.001 2.56e-09 0 2.79e-09 0 2.81e-09 0.001 3.04e-09 0.001 3.06e-09 0.002 3.29e-09 0.002 3.31e-09 0.003 3.54e-09 0.003 3.56e-09 0.004 3.79e-09 0.004 3.81e-09 0.005 4.04e-09 0.005 4.06e-09 0.006 4.29e-09 0.006 4.31e-09 0.007 4.54e-09 0.007 4.56e-09 0.008 4.79e-09 0.008 4.81e-09 0.1 5.04e-09 0.1 5.06e-09 -0.1 5.29e-09 -0.1 5.31e-09 0.008 5.54e-09 0.008 5.56e-09 0.007 5.79e-09 0.007 5.81e-09 0.006 6.04e-09 0.006 6.06e-09 0.005 6.29e-09 0.005 6.31e-09 0.004 6.54e-09 0.004 6.56e-09 0.003 6.79e-09 0.003 6.81e-09 0.002 7.04e-09 0.002 7.06e-09 0.001 7.29e-09 0.001 7.31e-09 0 7.54e-09 0 7.56e-09 -0.001 7.79e-09 -0.001 7.81e-09 -0.002 8.04e-09 -0.002 8.06e-09 -0.003 8.29e-09 -0.003 8.31e-09 -0.004 8.54e-09 -0.004 8.56e-09 -0.005 8.79e-09 -0.005 8.81e-09 -0.006 9.04e-09 -0.006 9.06e-09 -0.007 9.29e-09 -0.007 9.31e-09 -0.008 9.54e-09 -0.008 9.56e-09 0.35 9.79e-09 0.35 9.81e-09 0.35 1.004e-08 0.35 1.006e-08 0.35 1.029e-08 0.35 1.031e-08 -0.35 1.054e-08 -0.35 1.056e-08 -0.35 1.079e-08 -0.35 1.081e-08 -0.35)
vmid mid step {vdd/2}
vtrim ds mid 0
rd ds d 2k

xdut ck d q vdd 0 sampler
cq q 0 {1f*wire*cfac}

.control
* first run: a 1 mV staircase up and down, then d at each rail for the kickback
tran 0.5p 11000p
let half = v(vdd)[0] / 2
let fails = 0
let lastlow_up = -100
let firsthigh_up = 100
let flips_up = 0
let lasthigh_down = 100
let firstlow_down = -100
let flips_down = 0
let od = -1
meas tran od find v(xdut.od) at=740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -8
else
  if firsthigh_up eq 100
    let firsthigh_up = -8
  end
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -7
else
  if firsthigh_up eq 100
    let firsthigh_up = -7
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=1240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -6
else
  if firsthigh_up eq 100
    let firsthigh_up = -6
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=1490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -5
else
  if firsthigh_up eq 100
    let firsthigh_up = -5
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=1740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -4
else
  if firsthigh_up eq 100
    let firsthigh_up = -4
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=1990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -3
else
  if firsthigh_up eq 100
    let firsthigh_up = -3
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=2240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -2
else
  if firsthigh_up eq 100
    let firsthigh_up = -2
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=2490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = -1
else
  if firsthigh_up eq 100
    let firsthigh_up = -1
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=2740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 0
else
  if firsthigh_up eq 100
    let firsthigh_up = 0
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=2990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 1
else
  if firsthigh_up eq 100
    let firsthigh_up = 1
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=3240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=3240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 2
else
  if firsthigh_up eq 100
    let firsthigh_up = 2
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=3490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=3490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 3
else
  if firsthigh_up eq 100
    let firsthigh_up = 3
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=3740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=3740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 4
else
  if firsthigh_up eq 100
    let firsthigh_up = 4
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=3990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=3990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 5
else
  if firsthigh_up eq 100
    let firsthigh_up = 5
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=4240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=4240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 6
else
  if firsthigh_up eq 100
    let firsthigh_up = 6
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=4490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=4490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 7
else
  if firsthigh_up eq 100
    let firsthigh_up = 7
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=4740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=4740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 0
  let lastlow_up = 8
else
  if firsthigh_up eq 100
    let firsthigh_up = 8
  end
end
if high ne was
  let flips_up = flips_up + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=5490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=5490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 8
else
  if firstlow_down eq -100
    let firstlow_down = 8
  end
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=5740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=5740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 7
else
  if firstlow_down eq -100
    let firstlow_down = 7
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=5990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=5990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 6
else
  if firstlow_down eq -100
    let firstlow_down = 6
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=6240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=6240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 5
else
  if firstlow_down eq -100
    let firstlow_down = 5
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=6490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=6490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 4
else
  if firstlow_down eq -100
    let firstlow_down = 4
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=6740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=6740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 3
else
  if firstlow_down eq -100
    let firstlow_down = 3
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=6990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=6990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 2
else
  if firstlow_down eq -100
    let firstlow_down = 2
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=7240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=7240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 1
else
  if firstlow_down eq -100
    let firstlow_down = 1
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=7490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=7490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = 0
else
  if firstlow_down eq -100
    let firstlow_down = 0
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=7740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=7740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -1
else
  if firstlow_down eq -100
    let firstlow_down = -1
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=7990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=7990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -2
else
  if firstlow_down eq -100
    let firstlow_down = -2
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=8240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=8240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -3
else
  if firstlow_down eq -100
    let firstlow_down = -3
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=8490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=8490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -4
else
  if firstlow_down eq -100
    let firstlow_down = -4
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=8740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=8740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -5
else
  if firstlow_down eq -100
    let firstlow_down = -5
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=8990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=8990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -6
else
  if firstlow_down eq -100
    let firstlow_down = -6
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=9240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=9240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -7
else
  if firstlow_down eq -100
    let firstlow_down = -7
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let od = -1
meas tran od find v(xdut.od) at=9490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=9490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
if high eq 1
  let lasthigh_down = -8
else
  if firstlow_down eq -100
    let firstlow_down = -8
  end
end
if high ne was
  let flips_down = flips_down + 1
end
let was = high
let trip_up = (lastlow_up + firsthigh_up) / 2
let trip_down = (lasthigh_down + firstlow_down) / 2
let hysteresis = trip_down - trip_up
let coarse = (trip_up + trip_down) / 2
let monotonic = (flips_up eq 1) * (flips_down eq 1)
echo "hysteresis_mv = $&hysteresis"

* kickback: largest charge drawn through the source resistance in one evaluation
let idrive = (v(ds) - v(d)) / 2k
let charge = integ(idrive)
let tck = -1
meas tran tck when v(ck)=half rise=1 td=9850.0p
let tto = tck + 110e-12
let q0 = 1
let qmin = 1
let qmax = 1
meas tran q0 find charge at=$&tck
meas tran qmin min charge from=$&tck to=$&tto
meas tran qmax max charge from=$&tck to=$&tto
if tck < 0 or q0 eq 1 or qmin eq 1 or qmax eq 1
  let fails = fails + 1
end
let up = abs(qmax - q0)
let down = abs(qmin - q0)
let kick = (up + down + abs(up - down)) / 2 * 1e18
echo "kickback_high_ac = $&kick"
let tck = -1
meas tran tck when v(ck)=half rise=1 td=10600.0p
let tto = tck + 110e-12
let q0 = 1
let qmin = 1
let qmax = 1
meas tran q0 find charge at=$&tck
meas tran qmin min charge from=$&tck to=$&tto
meas tran qmax max charge from=$&tck to=$&tto
if tck < 0 or q0 eq 1 or qmin eq 1 or qmax eq 1
  let fails = fails + 1
end
let up = abs(qmax - q0)
let down = abs(qmin - q0)
let kick = (up + down + abs(up - down)) / 2 * 1e18
echo "kickback_low_ac = $&kick"
set fails = "$&fails"
set monotonic = "$&monotonic"
set hysteresis = "$&hysteresis"
let below = coarse - 1.5
let above = coarse + 1.5
set low = "$&below"
set high = "$&above"

* threshold by bisection, d held still for four cycles a step
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  let trial = ($low + $high) / 2 * 1e-3
  alter @vstep[pwl] = [ 0 $&trial 1n $&trial ]
  tran 0.5p 1n
  let od = -1
  let orr = -1
  meas tran od find v(xdut.od) at=990p
  meas tran orr find v(xdut.orr) at=990p
  if od < 0 or orr < 0
    let failed = $fails + 1
    set fails = "$&failed"
  end
  let middle = ($low + $high) / 2
  if od lt orr
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let offset = ($low + $high) / 2
echo "offset_mv = $&offset"

* overdrives about the threshold, alternating in sign so that every cycle must flip
alter vtrim dc = $&offset * 1e-3
alter @vstep[pwl] = [ 0 0.1 2.9e-10 0.1 3.1e-10 -0.1 5.4e-10 -0.1 5.6e-10 0.1 7.9e-10 0.1 8.1e-10 -0.01 1.04e-09 -0.01 1.06e-09 0.01 1.29e-09 0.01 1.31e-09 -0.001 1.54e-09 -0.001 1.56e-09 0.001 1.79e-09 0.001 1.81e-09 -0.0001 2.04e-09 -0.0001 2.06e-09 0.0001 2.29e-09 0.0001 2.31e-09 -1e-05 2.54e-09 -1e-05 2.56e-09 1e-05 2.79e-09 1e-05 2.81e-09 -1e-06 3.04e-09 -1e-06 3.06e-09 1e-06 ]
tran 0.5p 3250p
let half = v(vdd)[0] / 2
let fails = $fails
let lower = (v(xdut.od) + v(xdut.orr) - abs(v(xdut.od) - v(xdut.orr))) / 2
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=350.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d1 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d1 > 110
  let d1 = 110
end
let od = -1
meas tran od find v(xdut.od) at=490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right1 = high eq 0
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=600.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d2 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d2 > 110
  let d2 = 110
end
let od = -1
meas tran od find v(xdut.od) at=740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right2 = high eq 1
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=850.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d3 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d3 > 110
  let d3 = 110
end
let od = -1
meas tran od find v(xdut.od) at=990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right3 = high eq 0
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=1100.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d4 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d4 > 110
  let d4 = 110
end
let od = -1
meas tran od find v(xdut.od) at=1240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right4 = high eq 1
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=1350.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d5 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d5 > 110
  let d5 = 110
end
let od = -1
meas tran od find v(xdut.od) at=1490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right5 = high eq 0
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=1600.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d6 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d6 > 110
  let d6 = 110
end
let od = -1
meas tran od find v(xdut.od) at=1740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right6 = high eq 1
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=1850.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d7 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d7 > 110
  let d7 = 110
end
let od = -1
meas tran od find v(xdut.od) at=1990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=1990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right7 = high eq 0
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=2100.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d8 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d8 > 110
  let d8 = 110
end
let od = -1
meas tran od find v(xdut.od) at=2240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right8 = high eq 1
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=2350.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d9 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d9 > 110
  let d9 = 110
end
let od = -1
meas tran od find v(xdut.od) at=2490.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2490.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right9 = high eq 0
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=2600.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d10 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d10 > 110
  let d10 = 110
end
let od = -1
meas tran od find v(xdut.od) at=2740.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2740.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right10 = high eq 1
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=2850.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d11 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d11 > 110
  let d11 = 110
end
let od = -1
meas tran od find v(xdut.od) at=2990.0p
let orr = -1
meas tran orr find v(xdut.orr) at=2990.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right11 = high eq 0
let tck = -1
let tdec = -1
meas tran tck when v(ck)=half rise=1 td=3100.0p
meas tran tdec when lower=half fall=1 td=$&tck
let d12 = (tdec - tck) * 1e12
if tck < 0 or tdec < 0 or d12 > 110
  let d12 = 110
end
let od = -1
meas tran od find v(xdut.od) at=3240.0p
let orr = -1
meas tran orr find v(xdut.orr) at=3240.0p
if od < 0 or orr < 0
  let fails = fails + 1
end
let high = od lt orr
let right12 = high eq 1
let slow0 = (d1 + d2 + abs(d1 - d2)) / 2
echo "decision_100mv_ps = $&slow0"
let slow1 = (d3 + d4 + abs(d3 - d4)) / 2
echo "decision_10mv_ps = $&slow1"
let slow2 = (d5 + d6 + abs(d5 - d6)) / 2
echo "decision_1mv_ps = $&slow2"
let slow3 = (d7 + d8 + abs(d7 - d8)) / 2
echo "decision_100uv_ps = $&slow3"
let slow4 = (d9 + d10 + abs(d9 - d10)) / 2
echo "decision_10uv_ps = $&slow4"
let slow5 = (d11 + d12 + abs(d11 - d12)) / 2
echo "decision_1uv_ps = $&slow5"
let resolved = $monotonic * (abs($hysteresis) lt 1) * right5 * right6
echo "resolves_1mv = $&resolved"
* regeneration constant from 1 mV to 10 uV of overdrive
let tau = (slow4 - slow2) / ln(100)
echo "tau_ps = $&tau"
* input band still unresolved 180 ps after the edge (a 4.8 GHz cycle less the flop setup),
* and the same band in time at the buffered helper's edge rate of about 30 mV/ps
let window_uv = 1000 * exp(-(180 - slow2) / tau)
let window_fs = window_uv / 30
echo "metastable_window_uv = $&window_uv"
echo "metastable_window_fs = $&window_fs"
echo "meas_failures = $&fails"
echo "analysis done"
.endc

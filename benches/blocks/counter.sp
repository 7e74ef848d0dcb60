* counter: gated 4.8 GHz edges counted exactly, overflow sets on the wrap and sticks, clr
vdd vdd 0 {vdd}

* 4.8 GHz clock through two inverters, then the counter gate
vck ck0 0 pulse(0 {vdd} 0 12p 12p 92.17p 208.333p)
n_b1p ck1 ck0 vdd vdd pmos_rvt l=20n nfin=2
n_b1n ck1 ck0 0 0 nmos_rvt l=20n nfin=2
n_b2p ck ck1 vdd vdd pmos_rvt l=20n nfin=4
n_b2n ck ck1 0 0 nmos_rvt l=20n nfin=4
xgate ck en gck vdd 0 gate

* windows: preset 4090 plus about 12 edges wraps, about 5 more, clear, then about 37
ven ens 0 pwl(0 0 775.00p 0 790.00p {vdd} 3275.00p {vdd} 3290.00p 0 4733.33p 0 4748.33p {vdd} 5775.00p {vdd} 5790.00p 0 8066.67p 0 8081.67p {vdd} 15775.00p {vdd} 15790.00p 0)
ren ens en 1k
vclr clrs 0 pwl(0 0 6816.67p 0 6831.67p {vdd} 7441.67p {vdd} 7456.67p 0)
rclr clrs clr 1k

xdut gck clr q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ovf vdd 0 counter

* outputs loaded as by the logic's input flops
cl_q0 q0 0 {1f*cfac}
cl_q1 q1 0 {1f*cfac}
cl_q2 q2 0 {1f*cfac}
cl_q3 q3 0 {1f*cfac}
cl_q4 q4 0 {1f*cfac}
cl_q5 q5 0 {1f*cfac}
cl_q6 q6 0 {1f*cfac}
cl_q7 q7 0 {1f*cfac}
cl_q8 q8 0 {1f*cfac}
cl_q9 q9 0 {1f*cfac}
cl_q10 q10 0 {1f*cfac}
cl_q11 q11 0 {1f*cfac}
cl_ovf ovf 0 {1f*cfac}

* start from 4090, clock low, so each master holds its own next value
.ic v(xdut.qi0)={0*vdd} v(xdut.sb0)={1*vdd} v(xdut.m0)={1*vdd}
.ic v(xdut.qi1)={1*vdd} v(xdut.sb1)={0*vdd} v(xdut.m1)={1*vdd}
.ic v(xdut.qi2)={0*vdd} v(xdut.sb2)={1*vdd} v(xdut.m2)={1*vdd}
.ic v(xdut.qi3)={1*vdd} v(xdut.sb3)={0*vdd} v(xdut.m3)={1*vdd}
.ic v(xdut.qi4)={1*vdd} v(xdut.sb4)={0*vdd} v(xdut.m4)={0*vdd}
.ic v(xdut.qi5)={1*vdd} v(xdut.sb5)={0*vdd} v(xdut.m5)={0*vdd}
.ic v(xdut.qi6)={1*vdd} v(xdut.sb6)={0*vdd} v(xdut.m6)={0*vdd}
.ic v(xdut.qi7)={1*vdd} v(xdut.sb7)={0*vdd} v(xdut.m7)={0*vdd}
.ic v(xdut.qi8)={1*vdd} v(xdut.sb8)={0*vdd} v(xdut.m8)={0*vdd}
.ic v(xdut.qi9)={1*vdd} v(xdut.sb9)={0*vdd} v(xdut.m9)={0*vdd}
.ic v(xdut.qi10)={1*vdd} v(xdut.sb10)={0*vdd} v(xdut.m10)={0*vdd}
.ic v(xdut.qi11)={1*vdd} v(xdut.sb11)={0*vdd} v(xdut.m11)={0*vdd}
.ic v(xdut.qiv)=0 v(xdut.sbv)={vdd}

.control
tran 1p 17083.33p
let half = v(vdd)[0] / 2
* gated edges in each window, counted on the counter's own clock pin
let up = v(gck) gt half
let n = length(up)
let rising = (up[1,n-1] - up[0,n-2]) gt 0.5
let t = time[1,n-1]
let edges_wrap = mean(rising * (t gt 0.00p) * (t lt 4375.00p)) * (n - 1)
let edges_held = mean(rising * (t gt 4375.00p) * (t lt 6666.67p)) * (n - 1)
let edges_clear = mean(rising * (t gt 6666.67p) * (t lt 7708.33p)) * (n - 1)
let edges_count = mean(rising * (t gt 7708.33p) * (t lt 16875.00p)) * (n - 1)
let fails = 0
let code_wrap = 0
let bit = -1
meas tran bit find v(q0) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 1
let bit = -1
meas tran bit find v(q1) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 2
let bit = -1
meas tran bit find v(q2) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 4
let bit = -1
meas tran bit find v(q3) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 8
let bit = -1
meas tran bit find v(q4) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 16
let bit = -1
meas tran bit find v(q5) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 32
let bit = -1
meas tran bit find v(q6) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 64
let bit = -1
meas tran bit find v(q7) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 128
let bit = -1
meas tran bit find v(q8) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 256
let bit = -1
meas tran bit find v(q9) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 512
let bit = -1
meas tran bit find v(q10) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 1024
let bit = -1
meas tran bit find v(q11) at=4166.67p
if bit < 0
  let fails = fails + 1
end
let code_wrap = code_wrap + (bit gt half) * 2048
let bit = -1
meas tran bit find v(ovf) at=4166.67p
let ovf_wrap = bit gt half
if bit < 0
  let fails = fails + 1
end
let code_held = 0
let bit = -1
meas tran bit find v(q0) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 1
let bit = -1
meas tran bit find v(q1) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 2
let bit = -1
meas tran bit find v(q2) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 4
let bit = -1
meas tran bit find v(q3) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 8
let bit = -1
meas tran bit find v(q4) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 16
let bit = -1
meas tran bit find v(q5) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 32
let bit = -1
meas tran bit find v(q6) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 64
let bit = -1
meas tran bit find v(q7) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 128
let bit = -1
meas tran bit find v(q8) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 256
let bit = -1
meas tran bit find v(q9) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 512
let bit = -1
meas tran bit find v(q10) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 1024
let bit = -1
meas tran bit find v(q11) at=6458.33p
if bit < 0
  let fails = fails + 1
end
let code_held = code_held + (bit gt half) * 2048
let bit = -1
meas tran bit find v(ovf) at=6458.33p
let ovf_held = bit gt half
if bit < 0
  let fails = fails + 1
end
let code_clear = 0
let bit = -1
meas tran bit find v(q0) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 1
let bit = -1
meas tran bit find v(q1) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 2
let bit = -1
meas tran bit find v(q2) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 4
let bit = -1
meas tran bit find v(q3) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 8
let bit = -1
meas tran bit find v(q4) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 16
let bit = -1
meas tran bit find v(q5) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 32
let bit = -1
meas tran bit find v(q6) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 64
let bit = -1
meas tran bit find v(q7) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 128
let bit = -1
meas tran bit find v(q8) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 256
let bit = -1
meas tran bit find v(q9) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 512
let bit = -1
meas tran bit find v(q10) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 1024
let bit = -1
meas tran bit find v(q11) at=7708.33p
if bit < 0
  let fails = fails + 1
end
let code_clear = code_clear + (bit gt half) * 2048
let bit = -1
meas tran bit find v(ovf) at=7708.33p
let ovf_clear = bit gt half
if bit < 0
  let fails = fails + 1
end
let code_count = 0
let bit = -1
meas tran bit find v(q0) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 1
let bit = -1
meas tran bit find v(q1) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 2
let bit = -1
meas tran bit find v(q2) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 4
let bit = -1
meas tran bit find v(q3) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 8
let bit = -1
meas tran bit find v(q4) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 16
let bit = -1
meas tran bit find v(q5) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 32
let bit = -1
meas tran bit find v(q6) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 64
let bit = -1
meas tran bit find v(q7) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 128
let bit = -1
meas tran bit find v(q8) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 256
let bit = -1
meas tran bit find v(q9) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 512
let bit = -1
meas tran bit find v(q10) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 1024
let bit = -1
meas tran bit find v(q11) at=16666.67p
if bit < 0
  let fails = fails + 1
end
let code_count = code_count + (bit gt half) * 2048
let bit = -1
meas tran bit find v(ovf) at=16666.67p
let ovf_count = bit gt half
if bit < 0
  let fails = fails + 1
end
* the wrap edge is the sixth counted, ovf rises after the whole ripple
let twrap = -1
let tovf = -1
meas tran twrap when v(gck)=half rise=6
meas tran tovf when v(ovf)=half rise=1
let ripple = (tovf - twrap) * 1e12
let expect_wrap = edges_wrap + 4090 - 4096
let wrap_error = code_wrap - expect_wrap
let expect_held = expect_wrap + edges_held
let held_error = code_held - expect_held
let count_error = code_count - edges_count
echo "edges_wrap = $&edges_wrap"
echo "count_after_wrap = $&code_wrap"
echo "wrap_count_error = $&wrap_error"
echo "ovf_after_wrap = $&ovf_wrap"
echo "ripple_to_ovf_ps = $&ripple"
echo "held_count_error = $&held_error"
echo "ovf_held = $&ovf_held"
echo "count_after_clr = $&code_clear"
echo "ovf_after_clr = $&ovf_clear"
echo "edges_counted = $&edges_count"
echo "count_read = $&code_count"
echo "count_error = $&count_error"
echo "ovf_after_count = $&ovf_count"
echo "meas_failures = $&fails"
echo "analysis done"
.endc

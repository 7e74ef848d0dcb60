* pd: pulse widths against phase difference, dead zone and enable
vsupply vdd 0 {vdd}

* 10 GOhm from every node lets the operating point through the floating stack nodes at -40 C
.options rshunt=1e10
.param skew=0
vref sref 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
vfb sfb 0 pulse(0 {vdd} {100p+skew} 15p 15p 110p 250p)
ven sen 0 pwl(0 0 420p 0 435p {vdd})
rref sref bref 100
rfb sfb bfb 100
ren sen ben 100
xbref bref ref vdd 0 refbuf
xbfb bfb fb vdd 0 refbuf
xben ben en vdd 0 refbuf
xdut ref fb en up upb dn dnb vdd 0 pd

* pump switch gates as load
cup up 0 0.5f
cupb upb 0 0.5f
cdn dn 0 0.5f
cdnb dnb 0 0.5f

.control
* upb low and dn high are the gates of the two switches that reach vctrl in cp.
* Zero skew runs first, so the tracking error is taken against the offset it finds.
set skews = ( 0 -30e-12 -5e-12 -1e-12 -0.2e-12 0.2e-12 1e-12 5e-12 30e-12 )
set worst = 0
set swing = 1
foreach s $skews
  alterparam skew = $s
  reset
  tran 0.25p 1.75n
  let half = 0.5*v(vdd)[0]
  meas tran upw trig v(upb) val=$&half fall=1 td=1.3n targ v(upb) val=$&half rise=1 td=1.3n
  meas tran dnw trig v(dn) val=$&half rise=1 td=1.3n targ v(dn) val=$&half fall=1 td=1.3n
  meas tran upbmin min v(upb) from=1.3n to=1.7n
  meas tran dnmax max v(dn) from=1.3n to=1.7n
  let sk = $s
  if $s = 0
    let zero_diff = upw - dnw
    set zero = "$&zero_diff"
  end
  let err = abs(upw - dnw - sk - $zero)
  if err > $worst
    set worst = "$&err"
  end
  if upbmin > 0.2*half
    set swing = 0
  end
  if dnmax < 1.8*half
    set swing = 0
  end
  if $s = 0
    let reset_ps = 1e12*dnw
    let offset_ps = 1e12*(upw - dnw)
    set reset = "$&reset_ps"
    set offset = "$&offset_ps"
  end
end
let worst_ps = 1e12*$worst
echo "pd_reset_ps = $reset"
echo "pd_offset_ps = $offset"
echo "pd_tracking_error_ps = $&worst_ps"
echo "pd_full_swing = $swing"

* enable: ref leads by 20 ps, so a pd that took ref first would only shorten the line
alterparam skew = 20e-12
reset
tran 0.25p 1.4n
let half = 0.5*v(vdd)[0]
meas tran dn_first trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
meas tran up_on when v(upb)=$&half fall=1
meas tran dn_on when v(dn)=$&half rise=1
meas tran up_held max v(up) from=0 to=400p
meas tran dn_held max v(dn) from=0 to=400p
let first_dn_ps = 1e12*dn_first
let up_first = up_on lt dn_on
let held = max(up_held, dn_held)
echo "pd_first_dn_ps = $&first_dn_ps"
echo "pd_up_first = $&up_first"
echo "pd_held_max_v = $&held"
echo "analysis done"
.endc

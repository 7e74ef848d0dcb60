* pd: pulse widths against phase difference, dead zone and enable
vsupply vdd 0 {vdd}

* 10 GOhm from every node lets the operating point through the floating stack nodes at -40 C
.options rshunt=1e10
.param skew=0 ramp=1 fbdelay=100p fbmode=0 enat=420p
vref sref 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
vfb sfb 0 pulse(0 {vdd} {100p+skew} 15p 15p 110p 250p)
ven sen 0 pwl(0 0 {enat} 0 {enat+15p} {vdd})
rref sref bref 100
rfb sfb bfb 100
ren sen ben 100
xbref1 0 vdd bref brefn INVxp33_ASAP7_75t_R
xbref2 0 vdd brefn ref INVxp67_ASAP7_75t_R
xbfb1 0 vdd bfb bfbn INVxp33_ASAP7_75t_R
xbfb2 0 vdd bfbn fbbuf INVxp67_ASAP7_75t_R
xben1 0 vdd ben benn INVxp33_ASAP7_75t_R
xben2 0 vdd benn en INVxp67_ASAP7_75t_R
xdut ref fb en up upb dn dnb vdd 0 pd

* 0.6 fF stands for the line's first stage on ph0 and gives ref a 10 ps edge at tt
cref ref 0 0.6f
cfbbuf fbbuf 0 0.6f

* fb comes from the kit inverters (fbmode 0) or from a linear ramp through 100 Ohm (fbmode 1)
rbuf fbbuf fb {1+1e12*fbmode}
vramp sramp 0 pulse(0 {vdd} {fbdelay} {ramp} {ramp} {125p-ramp} 250p)
rramp sramp fbsense {100+1e12*(1-fbmode)}
vsense fbsense fb 0

* a 1+1-fin kit inverter on the same ramp, to compare input loads
vcmp scmp 0 pulse(0 {vdd} {fbdelay} {ramp} {ramp} {125p-ramp} 250p)
rcmp scmp cmpsense 100
vcmpsense cmpsense cmpin 0
xcmp 0 vdd cmpin cmpout INVxp33_ASAP7_75t_R
ccmpout cmpout 0 0.3f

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

* enable with fb 8 ps ahead, as the loop is preset: the first pairing must match a later one
alterparam skew = -8e-12
reset
tran 0.25p 1.4n
let half = 0.5*v(vdd)[0]
meas tran dn_first when v(dn)=$&half rise=1
meas tran up_first when v(upb)=$&half fall=1
meas tran dn_third when v(dn)=$&half rise=3
meas tran up_third when v(upb)=$&half fall=3
meas tran up_held max v(up) from=0 to=400p
meas tran dn_held max v(dn) from=0 to=400p
let first_pair_ps = 1e12*(up_first - dn_first)
let pair_error_ps = 1e12*((up_first - dn_first) - (up_third - dn_third))
let held = max(up_held, dn_held)
echo "pd_first_pair_ps = $&first_pair_ps"
echo "pd_first_pair_error_ps = $&pair_error_ps"
echo "pd_held_max_v = $&held"

* enable with ref ahead: fb 20 ps behind ref (a line 20 ps longer than a period) and 105 ps
* behind it (a line shorter than half the period). The first fb edge after enable pairs with the
* ref edge after it, so the first pulse is a dn of the period less the skew, plus the reset.
* With 105 ps each later pulse is the same dn at tt and ff. At ss the reset and the fb half's
* precharge outlast 105 ps, so the fb edge after the first pairing is lost and later pulses are
* up; the line is never that short at ss, whose fastest stage is about 20.5 ps.
foreach s 20 105
  let skew_s = $s*1e-12
  set skew_s = "$&skew_s"
  alterparam skew = $skew_s
  reset
  tran 0.25p 1.65n
  let half = 0.5*v(vdd)[0]
  meas tran dn_width trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
  meas tran dn_width3 trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  meas tran up_on when v(upb)=$&half fall=1
  meas tran dn_on when v(dn)=$&half rise=1
  let first_dn_ps = 1e12*dn_width
  let third_dn_ps = 1e12*dn_width3
  let up_first = up_on lt dn_on
  echo "pd_first_dn_ps_ref$s = $&first_dn_ps"
  echo "pd_third_dn_ps_ref$s = $&third_dn_ps"
  echo "pd_up_first_ref$s = $&up_first"
end

* enable 0 to 20 ps ahead of an fb edge, with fb 105 ps behind ref: at every phase the first
* pulse must be the dn of the fb edge that pd takes and the ref edge after it. An up first, or a
* first dn shorter than half of the 145 ps between them, counts as wrong.
alterparam skew = 105e-12
reset
tran 0.25p 700p
let half = 0.5*v(vdd)[0]
meas tran en_base when v(en)=$&half rise=1
meas tran fb_next when v(fb)=$&half rise=2
let target = fb_next - (en_base - 420e-12)
set target_s = "$&target"
set ahead_wrong = 0
set ahead_steps = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 )
foreach k $ahead_steps
  let enat = $target_s - $k*1e-12
  set enat_s = "$&enat"
  alterparam enat = $enat_s
  reset
  tran 0.25p 1.2n
  let half = 0.5*v(vdd)[0]
  meas tran en_on when v(en)=$&half rise=1
  meas tran fb_on when v(fb)=$&half rise=2
  meas tran dn_on when v(dn)=$&half rise=1
  meas tran up_on when v(upb)=$&half fall=1
  meas tran dn_width trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
  let ahead_ps = 1e12*(fb_on - en_on)
  let first_dn_ps = 1e12*dn_width
  let wrong = (up_on lt dn_on) or (dn_width lt 72e-12)
  echo "pd_en_ahead_ps_$k = $&ahead_ps"
  echo "pd_en_ahead_first_dn_ps_$k = $&first_dn_ps"
  if wrong
    let count = $ahead_wrong + 1
    set ahead_wrong = "$&count"
  end
end
echo "pd_en_ahead_wrong = $ahead_wrong"
alterparam enat = 420e-12

* edge rate: fb ramps of 10 to 60 ps (20 to 80 %), each placed so that fb crosses vdd/2 with ref
* Each ramp runs twice, the second time shifted by the skew left over from the first, and the
* little that is left after that is taken out of up minus dn.
alterparam skew = 0
alterparam fbmode = 1
set ramps = ( 10 25 40 60 )
set edge_worst = 0
foreach r $ramps
  let full = $r*1e-12/0.6
  let start = 119.5e-12 - full/2
  set full_s = "$&full"
  set start_s = "$&start"
  alterparam ramp = $full_s
  alterparam fbdelay = $start_s
  reset
  tran 0.5p 1.2n
  let half = 0.5*v(vdd)[0]
  meas tran tref when v(ref)=$&half rise=5
  meas tran tfb when v(fb)=$&half rise=5
  let start = $start_s - (tfb - tref)
  set start_s = "$&start"
  alterparam fbdelay = $start_s
  reset
  tran 0.25p 1.6n
  let half = 0.5*v(vdd)[0]
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  meas tran tref when v(ref)=$&half rise=5
  meas tran tfb when v(fb)=$&half rise=5
  meas tran fbedge trig v(fb) val=$&low rise=5 targ v(fb) val=$&high rise=5
  meas tran refedge trig v(ref) val=$&low rise=5 targ v(ref) val=$&high rise=5
  meas tran upw trig v(upb) val=$&half fall=1 td=1.3n targ v(upb) val=$&half rise=1 td=1.3n
  meas tran dnw trig v(dn) val=$&half rise=1 td=1.3n targ v(dn) val=$&half fall=1 td=1.3n
  let updn_ps = 1e12*(upw - dnw - (tfb - tref))
  let fbedge_ps = 1e12*fbedge
  let refedge_ps = 1e12*refedge
  let residual_ps = 1e12*(tfb - tref)
  echo "pd_fb_edge_ps_fb$r = $&fbedge_ps"
  echo "pd_updn_ps_fb$r = $&updn_ps"
  echo "pd_residual_skew_ps_fb$r = $&residual_ps"
  if $r = 10
    set base = "$&updn_ps"
    echo "pd_ref_edge_ps = $&refedge_ps"
  end
  let moved = abs(updn_ps - $base)
  if moved > $edge_worst
    set edge_worst = "$&moved"
  end
  if $r = 60
    let edge_start = $start_s + 1000e-12
    let edge_stop = edge_start + $full_s + 30e-12
    meas tran qfb integ i(vsense) from=$&edge_start to=$&edge_stop
    meas tran qcmp integ i(vcmpsense) from=$&edge_start to=$&edge_stop
    let fb_cap_ff = 1e15*qfb/v(vdd)[0]
    let cmp_cap_ff = 1e15*qcmp/v(vdd)[0]
    echo "pd_fb_input_cap_ff = $&fb_cap_ff"
    echo "inv_input_cap_ff = $&cmp_cap_ff"
  end
end
echo "pd_edge_error_ps = $edge_worst"
echo "analysis done"
.endc

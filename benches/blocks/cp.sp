* cp: up and down current, mismatch and charge per cycle over vctrl, preset switch
vsupply vdd 0 {vdd}

* 10 GOhm from every node lets the operating point through the floating stack nodes at -40 C
.options rshunt=1e10
.param skew=0 level=0.5 preset=0
vref sref 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
vfb sfb 0 pulse(0 {vdd} {100p+skew} 15p 15p 110p 250p)
ven sen 0 pwl(0 0 120p 0 135p {vdd})
vpre spre 0 pwl(0 0 200p 0 215p {preset*vdd})
rref sref bref 100
rfb sfb bfb 100
ren sen ben 100
rpre spre bpre 100
xbref1 0 vdd bref brefn INVxp33_ASAP7_75t_R
xbref2 0 vdd brefn ref INVxp67_ASAP7_75t_R
xbfb1 0 vdd bfb bfbn INVxp33_ASAP7_75t_R
xbfb2 0 vdd bfbn fb INVxp67_ASAP7_75t_R
xben1 0 vdd ben benn INVxp33_ASAP7_75t_R
xben2 0 vdd benn en INVxp67_ASAP7_75t_R
xbpre1 0 vdd bpre bpren INVxp33_ASAP7_75t_R
xbpre2 0 vdd bpren pre INVxp67_ASAP7_75t_R
xpd ref fb en up upb dn dnb vdd 0 pd
xdut up upb dn dnb pre vpre vctrl pb vdd 0 cp
xbias vctrl nb pb vdd 0 rbias
vvpre vpre 0 {0.9*vdd}

* vctrl held at the level under test
rhold vctrl hold 1
vhold hold 0 {level*vdd}

.control
* skews of fb against ref at each held vctrl; the pump's servo needs about 4 ns to settle near the rails
set levels = ( 0.1 0.15 0.3 0.5 0.7 0.85 0.9 )
set skews = ( -5e-12 0 5e-12 )
set worst_mismatch = 0
set worst_offset = 0
foreach lv $levels
  alterparam level = $lv
  foreach s $skews
    alterparam skew = $s
    reset
    tran 1p 5.35n
    meas tran q integ i(vhold) from=4.6n to=5.35n
    let per_cycle = q/3
    if $s lt 0
      set q_early = "$&per_cycle"
    end
    if $s = 0
      set q_zero = "$&per_cycle"
    end
    if $s gt 0
      set q_late = "$&per_cycle"
    end
  end
  let i_up = (($q_late) - ($q_zero))/5e-12
  let i_dn = (($q_zero) - ($q_early))/5e-12
  let mismatch = 100*(i_up - i_dn)/(0.5*(i_up + i_dn))
  let offset = -1e12*($q_zero)/(0.5*(i_up + i_dn))
  echo "vctrl $lv vdd: up $&i_up A, dn $&i_dn A, mismatch $&mismatch %, static offset $&offset ps"
  let size = abs(mismatch)
  if size gt $worst_mismatch
    set worst_mismatch = "$&size"
  end
  let size = abs(offset)
  if size gt $worst_offset
    set worst_offset = "$&size"
  end
  if $lv = 0.5
    let up_ua = 1e6*i_up
    let dn_ua = 1e6*i_dn
    set icp_up = "$&up_ua"
    set icp_dn = "$&dn_ua"
    set offset_mid = "$&offset"
  end
end
echo "icp_up_ua = $icp_up"
echo "icp_dn_ua = $icp_dn"
echo "offset_mid_ps = $offset_mid"
echo "mismatch_worst_pct = $worst_mismatch"
echo "offset_worst_ps = $worst_offset"

* preset run, vctrl free on its own capacitor
alterparam preset = 1
alterparam skew = 0
reset
alter rhold = 1e12
tran 1p 4n
meas tran vctrl_preset find v(vctrl) at=4n
let near = 0.9*v(vdd)[0] - 0.005
meas tran preset_at when v(vctrl)=$&near rise=1
let preset_ps = 1e12*(preset_at - 207.5e-12)
echo "vctrl_preset_v = $&vctrl_preset"
echo "preset_settle_ps = $&preset_ps"
echo "analysis done"
.endc

"""Writes benches/blocks/phmux.sp, which repeats one source and spine a tap."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "spice" / "generate"))
from phmux import branch_devices  # noqa: E402

T = 250
L = ["* phmux: path delays, A/B skew in both swap orders, own delay sigma of a tap",
"vdd vdd 0 pwl(0 0 100p {vdd})",
"",
"* far taps at 4 GHz, T/8 apart: tap 4 of each phase's spine (odd phases invert once more)"]
for j in range(1, 9):
    spine = "spine_inv" if j % 2 else "spine"
    low, high = ("{vdd}", "0") if j % 2 else ("0", "{vdd}")
    L.append(f"vs{j} s{j} 0 pulse({high} {low} {j*T/8:g}p 15p 15p 110p 250p)")
    L.append(f"n_s{j}p g{j} s{j} vdd vdd pmos_rvt l=20n nfin=6")
    L.append(f"n_s{j}n g{j} s{j} 0 0 nmos_rvt l=20n nfin=4")
    L.append(f"xspine{j} g{j} near{j}a near{j}b near{j}c ph{j} vdd 0 {spine}")
L += ["",
"* static selects through a source resistance",
"vsel2 sel2s 0 0", "vsel1 sel1s 0 0", "vsel0 sel0s 0 0", "vswap swaps 0 0",
"rsel2 sel2s sel2 1k", "rsel1 sel1s sel1 1k", "rsel0 sel0s sel0 1k", "rswap swaps swap 1k",
"",
"xdut ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 sel2 sel1 sel0 swap cka ckb vdd 0 phmux",
"",
"* each output loaded with the gate area of a sampler's clock pin (22 fins)",
"n_lap la cka vdd vdd pmos_rvt l=20n nfin=11",
"n_lan la cka 0 0 nmos_rvt l=20n nfin=11",
"n_lbp lb ckb vdd vdd pmos_rvt l=20n nfin=11",
"n_lbn lb ckb 0 0 nmos_rvt l=20n nfin=11",
"",
".control",
"* Every transient starts from uic on a supply ramp, because the DC operating point",
"* of the whole deck does not always converge. Scalars live in control variables,",
"* since every transient starts a new plot.",
"tran 1p 120p uic",
"let supply = v(vdd)[length(v(vdd)) - 1]",
"let mid = supply / 2",
"set vd = \"$&supply\"",
"set half = \"$&mid\"",
"set fails = 0",
"",
]
def measure(tag):
    return [
"    let s2 = floor($sel / 4)",
"    let s1 = floor($sel / 2) - 2 * s2",
"    let s0 = $sel - 2 * floor($sel / 2)",
"    alter vsel2 dc = s2 * $vd",
"    alter vsel1 dc = s1 * $vd",
"    alter vsel0 dc = s0 * $vd",
"    alter vswap dc = $sw * $vd",
"    tran 1p 0.72n uic",
"    let early = $sel",
"    if early = 0",
"      let early = 8",
"    end",
"    let late = $sel + 1",
"    if $sw = 0",
"      let tapa = early",
"      let tapb = late",
"    else",
"      let tapa = late",
"      let tapb = early",
"    end",
"    let tpa = -1",
"    let tpb = -1",
"    let tca = -1",
"    let tcb = -1",
"    meas tran tpa when v(ph$&tapa)=$half rise=1 td=380p",
"    meas tran tpb when v(ph$&tapb)=$half rise=1 td=380p",
"    let froma = tpa - 40e-12",
"    let fromb = tpb - 40e-12",
"    meas tran tca when v(cka)=$half rise=1 td=$&froma",
"    meas tran tcb when v(ckb)=$half rise=1 td=$&fromb",
"    let dla = (tca - tpa) * 1e12",
"    let dlb = (tcb - tpb) * 1e12",
"    if tpa < 0 or tpb < 0 or tca < 0 or tcb < 0 or dla > 200 or dlb > 200 or dla < -40 or dlb < -40",
"      let failed = $fails + 1",
"      set fails = \"$&failed\"",
f"      echo bench error: a crossing is missing in {tag} at sel $sel swap $sw",
"      let dla = 1e6",
"      let dlb = 1e6",
"    end",
]
L += ["* every path once, selects in the plain order",
"foreach sw 0",
"  foreach sel 0 1 2 3 4 5 6 7"] + measure("the path sweep") + [
"    echo \"delay_a_ph$&tapa = $&dla\"",
"    echo \"delay_b_ph$&tapb = $&dlb\"",
"  end",
"end",
""]
own = branch_devices(1)
devs = {path: own[:2] + [d for d in own if d[0].startswith(f"n_{path}1")] for path in "ab"}
L += ["* tap 1 against a one-sigma threshold shift of each of its devices (path B carries it at sel 0, path A when swapped)"]
for sw, path in ((0, "b"), (1, "a")):
    L += [f"foreach sw {sw}", "  foreach sel 0"] + measure("the tap 1 base") + [
          f"    set base = \"$&dl{path}\"", "  end", "end"]
    for i, (d, n) in enumerate(devs[path]):
        L += [f"alter @n.xdut.{d}[delvtrand] = {0.02 / n ** 0.5:.5f}",
              f"foreach sw {sw}", "  foreach sel 0"] + measure("the tap 1 sweep") + [
              f"    let change = dl{path} - $base", f"    set sens_{path}{i} = \"$&change\"", f"    echo \"sens_{path}_{d} = $&change\"", "  end", "end",
              f"alter @n.xdut.{d}[delvtrand] = 0"]
L += ["* the input inverter serves both orders, each path device only one",
"let own = 0.5 * sqrt(($sens_a0 + $sens_b0)^2 + ($sens_a1 + $sens_b1)^2 + ($sens_a2)^2 + ($sens_a3)^2 + ($sens_a4)^2 + ($sens_a5)^2 + ($sens_b2)^2 + ($sens_b3)^2 + ($sens_b4)^2 + ($sens_b5)^2)",
"echo \"tap_delay_sigma = $&own\"",
""]
sig_devs = []
for j in range(1, 9):
    sig_devs += branch_devices(j)
for p in "ab":
    sig_devs += [(f"n_d{p}1p", 6), (f"n_d{p}1n", 6), (f"n_d{p}2p", 12), (f"n_d{p}2n", 12)]
L += ["* one seeded draw on every signal device, 20 mV/sqrt(nfin), seed 11", "setseed 11"]
for d, n in sig_devs:
    L.append(f"let draw = sgauss(0) * {0.02 / n ** 0.5:.5f}")
    L.append(f"alter @n.xdut.{d}[delvtrand] = $&draw")
L += ["foreach sel 0 1 2 3 4 5 6 7",
"  foreach sw 0 1"] + measure("the mismatch draw") + [
"    if $sw = 0",
"      let skew = dlb - dla",
"      set plain = \"$&skew\"",
"    else",
"      let skew = dla - dlb",
"      let plain = $plain",
"      let mean = (plain + skew) / 2",
"      echo \"skew_plain_sel$sel = $&plain\"",
"      echo \"skew_swapped_sel$sel = $&skew\"",
"      echo \"skew_mean_sel$sel = $&mean\"",
"    end",
"  end",
"end",
"echo \"meas_failures = $fails\"",
"echo \"analysis done\"",
".endc"]

L.insert(1, "* generated by benches/generate/phmux_deck.py, edit the generator and rerun it")
(ROOT / "benches" / "blocks" / "phmux.sp").write_text("\n".join(L) + "\n")

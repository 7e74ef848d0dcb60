"""Model parameters from the block characterisers at one corner."""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PLACEHOLDER = ROOT / "tests" / "cases" / "model_params_placeholder.json"
STAGE_NETLIST = ROOT / "spice" / "stage.sp"

BANDS = 4
HELPER_BANDS = 16
HELPER_CODES = 512
TRIM_MID = 16

# Vt mismatch of a one-fin device, from the specification
VT_SIGMA_1FIN_V = 0.020

# What the characterisers do not give is taken from the plan's budgets.
# These are assumptions of the model, and the bench prints them.
ASSUMED = {
    "pull_ppm": 10.0,            # helper pulling by the samplers, budget limit
    "tap_jitter_ps": 0.64,       # line and spine random jitter at a tap, rss budget
    "mux_sigma_ps": 0.10,        # per-phase mux input branch, budget
    "sampler_skew_sigma_ps": 1.0,  # A and B path offset, cancelled by swap
    "spine_sigma_ps": 0.5,       # per-phase spine mismatch, taken up by trim
}


class ParameterError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    source: str
    vctrl: np.ndarray
    delay_ps: np.ndarray          # [band, vctrl point], at trim 16
    trim_lsb_ps: np.ndarray       # [band]
    trim_sign: int                # +1: a higher code adds delay
    vwin_lo: float
    vwin_hi: float
    kdl_ps_per_v: np.ndarray      # [band], the whole line's gain, magnitude
    helper_ghz: np.ndarray        # [helper band, code]
    jitter_ps_100ns: float
    jitter_method: str
    icp_up_ua: float
    icp_dn_ua: float
    c_ctrl_ff: float
    vpre_v: float
    reset_ps: float
    pd_offset_ps: float
    stage_sigma_ps: np.ndarray    # [band], per-stage delay sigma from Vt mismatch
    mismatch_method: str
    stage_offsets_ps: dict = field(default_factory=dict)   # seed -> eight stage offsets
    assumed: dict = field(default_factory=lambda: dict(ASSUMED))

    @property
    def helper_band_order(self):
        """+1 when a higher helper band is faster at every step, -1 when slower, 0 when mixed."""
        steps = np.sign(np.diff(self.helper_ghz[:, HELPER_CODES // 2]))
        return int(steps[0]) if np.all(steps == steps[0]) else 0

    def loop_gain(self, band, f_ghz):
        """Fraction of the line's error removed per reference cycle, and the bandwidth in MHz."""
        gain = self.kdl_ps_per_v[band] * 0.5 * (self.icp_up_ua + self.icp_dn_ua) / self.c_ctrl_ff * 1e-3
        if gain >= 1:
            return gain, math.inf       # overshoots every cycle, no first-order bandwidth
        return gain, -math.log(1 - gain) * f_ghz * 1e3 / (2 * math.pi)


def _need(table, key, where):
    if key not in table:
        raise ParameterError(f"{where}: no {key!r}")
    return table[key]


def _number(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ParameterError(f"{where}: {value!r} is not finite")
    return number


def _array(values, where):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: not a list of numbers") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}: needs two or more finite numbers")
    return array


def _stage(stage):
    vctrl = _array(_need(stage, "vctrl", "stage.json"), "stage.json vctrl")
    if np.any(np.diff(vctrl) <= 0):
        raise ParameterError("stage.json vctrl must rise")
    table = _need(stage, "delay_ps", "stage.json")
    delay = np.empty((BANDS, vctrl.size))
    lsb = np.empty(BANDS)
    kdl = np.empty(BANDS)
    for band in range(BANDS):
        row = _array(_need(table, str(band), "stage.json delay_ps"), f"stage.json delay_ps[{band}]")
        if row.size != vctrl.size:
            raise ParameterError(f"stage.json delay_ps[{band}] has {row.size} points for {vctrl.size} vctrl")
        delay[band] = row
    vwin_lo = _number(_need(stage, "vwin_lo", "stage.json"), "vwin_lo")
    vwin_hi = _number(_need(stage, "vwin_hi", "stage.json"), "vwin_hi")
    if not vctrl[0] <= vwin_lo < vwin_hi <= vctrl[-1]:
        raise ParameterError("stage.json vwin thresholds must lie inside the vctrl table, lo below hi")

    # Near the rails the starved stage barely switches and its delay can bend back.
    # The model follows the table there, but between the thresholds the delay
    # must fall as vctrl rises (up to 10 fs of simulation noise is tolerated).
    inside = (vctrl[:-1] >= vwin_lo) & (vctrl[1:] <= vwin_hi)
    for band in range(BANDS):
        row = delay[band]
        if np.any(row <= 0) or np.any(np.diff(row)[inside] > 0.01) or row[-1] >= row[0]:
            raise ParameterError(f"stage.json delay_ps[{band}] must be positive and fall as vctrl rises "
                                 f"between vwin_lo and vwin_hi")
    for band in range(BANDS):
        lsb[band] = _number(_need(stage["trim_lsb_ps"], str(band), "stage.json trim_lsb_ps"), "trim_lsb_ps")
        kdl[band] = abs(_number(_need(stage["kdl_ps_per_v"], str(band), "stage.json kdl_ps_per_v"),
                                "kdl_ps_per_v"))
    if np.any(lsb <= 0):
        raise ParameterError("stage.json trim_lsb_ps must be positive")
    sign = _need(stage, "trim_sign", "stage.json")
    if sign not in (1, -1):
        raise ParameterError(f"stage.json trim_sign is {sign!r}, not +1 or -1")
    return vctrl, delay, lsb, int(sign), vwin_lo, vwin_hi, kdl


def starve_nfin(stage, netlist=STAGE_NETLIST):
    """Fin counts of the stage's NMOS and PMOS starving devices (its l=40n ones)."""
    if "starve_nfin" in stage:
        nfin = int(stage["starve_nfin"])
        return (nfin, nfin), "stage.json starve_nfin"
    if not netlist.exists():
        raise ParameterError(f"no starve_nfin in stage.json and no {netlist.name} to read it from")
    fins = {}
    for line in netlist.read_text().splitlines():
        device = re.match(r"\s*n\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+([np])mos_\w+\s+(.*)", line, re.I)
        if device and re.search(r"\bl=40n\b", device.group(2), re.I):
            nfin = re.search(r"\bnfin=(\d+)", device.group(2), re.I)
            if nfin:
                kind = device.group(1).lower()
                fins[kind] = min(fins.get(kind, 1 << 30), int(nfin.group(1)))
    if set(fins) != {"n", "p"}:
        raise ParameterError(f"{netlist.name} needs an NMOS and a PMOS l=40n starving device")
    return (fins["n"], fins["p"]), f"l=40n devices in {netlist.name}"


def stage_sigma(stage, kdl):
    """Per-stage delay sigma from Vt mismatch.

    A stage's delay is a falling edge set by its NMOS starving current and a
    rising edge set by its PMOS one. A Vt offset acts on a starving device like
    a gate step of the same size, and the replica bias moves both gates with
    vctrl at about unit gain, so each device carries half of the stage's
    share of kdl (kdl is the whole line's gain):
    sigma = (kdl/16) * sqrt(sigma_n^2 + sigma_p^2). The inverter and band
    devices are left out (estimate).
    """
    if "mismatch_sigma_ps" in stage:
        table = stage["mismatch_sigma_ps"]
        sigma = np.array([_number(_need(table, str(b), "mismatch_sigma_ps"), "mismatch_sigma_ps")
                          for b in range(BANDS)])
        return sigma, "stage.json mismatch_sigma_ps (line characteriser)"
    (nfin_n, nfin_p), where = starve_nfin(stage)
    sigma_n = VT_SIGMA_1FIN_V / math.sqrt(nfin_n)
    sigma_p = VT_SIGMA_1FIN_V / math.sqrt(nfin_p)
    sigma = kdl / 16 * math.hypot(sigma_n, sigma_p)
    return sigma, (f"kdl/16 x sqrt({sigma_n * 1e3:.1f}^2 + {sigma_p * 1e3:.1f}^2) mV, starving nfin "
                   f"{nfin_n} N and {nfin_p} P ({where}); estimate")


def stage_offsets(stage):
    """Per-seed stage delay offsets measured by the line characteriser, if it gives them.

    With them the model sees the same mismatch as the transistor line for a
    seed, so its codes can be replayed there.
    """
    table = stage.get("mismatch_ps", {})
    offsets = {}
    for seed, values in table.items():
        row = _array(values, f"stage.json mismatch_ps[{seed}]")
        if row.size != 8:
            raise ParameterError(f"stage.json mismatch_ps[{seed}] needs eight stages, has {row.size}")
        offsets[int(seed)] = row
    return offsets


def _helper(helper):
    bands = _need(helper, "bands", "helper.json")
    table = np.empty((HELPER_BANDS, HELPER_CODES))
    for band in range(HELPER_BANDS):
        entry = _need(bands, str(band), "helper.json bands")
        codes = _array(_need(entry, "codes", f"helper.json band {band}"), f"helper.json band {band} codes")
        f_ghz = _array(_need(entry, "f_ghz", f"helper.json band {band}"), f"helper.json band {band} f_ghz")
        if codes.size != f_ghz.size or np.any(np.diff(codes) <= 0):
            raise ParameterError(f"helper.json band {band}: codes must rise and match f_ghz")
        if codes[0] > 0 or codes[-1] < HELPER_CODES - 1:
            raise ParameterError(f"helper.json band {band}: codes must cover 0 to {HELPER_CODES - 1}")
        if np.any(f_ghz <= 0):
            raise ParameterError(f"helper.json band {band}: frequencies must be positive")
        table[band] = np.interp(np.arange(HELPER_CODES), codes, f_ghz)
    jitter = _number(_need(helper, "jitter_ps_100ns", "helper.json"), "jitter_ps_100ns")
    if np.any(np.diff(table, axis=1) <= 0):
        raise ParameterError("helper.json: within a band the frequency must rise with the code")
    if jitter < 0:
        raise ParameterError("helper.json jitter_ps_100ns is negative")
    return table, jitter, str(_need(helper, "jitter_method", "helper.json"))


def _pump(pump):
    keys = ("icp_up_ua", "icp_dn_ua", "c_ctrl_ff", "vpre_v", "reset_ps", "pd_offset_ps")
    values = {k: _number(_need(pump, k, "pump.json"), f"pump.json {k}") for k in keys}
    for k in ("icp_up_ua", "icp_dn_ua", "c_ctrl_ff"):
        if values[k] <= 0:
            raise ParameterError(f"pump.json {k} must be positive")
    return values


def build(stage, helper, pump, source):
    corners = {stage.get("corner"), helper.get("corner"), pump.get("corner")}
    if len(corners) != 1 or None in corners:
        raise ParameterError(f"the three parameter files disagree on the corner: {sorted(map(str, corners))}")
    vctrl, delay, lsb, sign, vwin_lo, vwin_hi, kdl = _stage(stage)
    sigma, method = stage_sigma(stage, kdl)
    helper_ghz, jitter, jitter_method = _helper(helper)
    return Params(corner=corners.pop(), source=source, vctrl=vctrl, delay_ps=delay, trim_lsb_ps=lsb,
                  trim_sign=sign, vwin_lo=vwin_lo, vwin_hi=vwin_hi, kdl_ps_per_v=kdl,
                  helper_ghz=helper_ghz, jitter_ps_100ns=jitter, jitter_method=jitter_method,
                  stage_sigma_ps=sigma, mismatch_method=method, stage_offsets_ps=stage_offsets(stage),
                  **_pump(pump))


def _read(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None


def load(folder):
    """Parameters from stage.json, helper.json and pump.json in one folder."""
    folder = Path(folder)
    return build(_read(folder / "stage.json"), _read(folder / "helper.json"), _read(folder / "pump.json"),
                 source=f"characterised ({folder})")


def placeholder():
    doc = _read(PLACEHOLDER)
    return build(doc["stage"], doc["helper"], doc["pump"], source="placeholder")

"""Model parameters from the block characterisers at one corner."""

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PLACEHOLDER = ROOT / "tests" / "cases" / "model_params_placeholder.json"

BANDS = 4
STAGES = 8
TRIM_BITS = 5
CODES = 1 << TRIM_BITS
HELPER_BANDS = 16
HELPER_CODES = 512
TRIM_MID = CODES // 2
SEEDS = tuple(range(1, 21))
EDGES = ("rise", "fall")

# The line follows the reference's rising edge: odd stages fall, even stages rise,
# and every far tap shows a rising edge. The samplers and pd use that chain.
CHAIN_EDGES = tuple("fall" if k % 2 else "rise" for k in range(1, STAGES + 1))

# No characteriser measures these yet. The bench prints them as assumptions.
ASSUMED = {
    "tap_jitter_ps": (0.64, "random jitter at a far tap, white; the plan's line and spine allocation "
                            "until the jitter bench measures it"),
    "sampler_skew_sigma_ps": (1.0, "sampler A and B path offset, cancelled by swap"),
    "pull_shape": ("cosine", "pulling over the beat follows the cosine of the helper phase at the sampling "
                             "instants; its mean and its swing are measured"),
    "helper_noise_shape": ("random walk", "the helper's phase wanders as white frequency noise would, scaled "
                                          "to the measured jitter over one spacing window; the coloured part "
                                          "grows faster than the root of the time, which this does not follow"),
}

HELPER_SOURCED = ("jitter_ps_100ns", "jitter_ps_window", "pull_ppm_mean", "pull_ppm_beat", "mux_sigma_ps",
                  "startup_ppm")


class ParameterError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    source: str
    vctrl: np.ndarray
    delay_ps: np.ndarray          # [band, vctrl point], trim 16, mean of both edges
    trim_lsb_ps: np.ndarray       # [band]
    trim_sign: int                # +1: a higher code adds delay
    vwin_lo: float
    vwin_hi: float
    kdl_ps_per_v: np.ndarray      # [band], the whole line's gain, magnitude
    trim_vctrl: np.ndarray        # the two vctrl points of the trim table
    trim_ps: dict                 # edge -> [band, threshold, stage, code]
    tap_offset_ps: dict           # edge -> [tap], line tap to far lane tap
    spacing_offsets_ps: dict      # seed -> edge -> [spacing], mismatch at the far taps
    mismatch_sigma_ps: dict       # edge -> [spacing]
    mismatch_band: int
    mismatch_vctrl: float
    mismatch_note: str
    helper_ghz: np.ndarray        # [helper band, code]
    jitter_ps_100ns: float
    jitter_ps_window: float       # over one spacing window, as the compare sees it
    jitter_window_beats: float    # N_b of that window
    jitter_window_ns: float
    jitter_method: str
    pull_ppm_mean: float
    pull_ppm_beat: float          # peak to peak over the beat
    mux_sigma_ps: float
    startup_us: np.ndarray        # from power-up, the first point where the ring runs at half speed
    startup_ppm: np.ndarray       # helper frequency against its settled value
    startup_settle_us: float      # last time more than 50 ppm off
    helper_sources: dict
    icp_up_ua: float
    icp_dn_ua: float
    icp_scale: np.ndarray         # pump current against vctrl on the vctrl grid, 1 where icp_*_ua hold
    c_ctrl_ff: float
    vpre_v: float
    reset_ps: float
    pd_offset_ps: float
    assumed: dict = field(default_factory=lambda: {k: v[0] for k, v in ASSUMED.items()})

    @property
    def helper_band_order(self):
        """+1 when a higher helper band is faster at every step, -1 when slower, 0 when mixed."""
        steps = np.sign(np.diff(self.helper_ghz[:, HELPER_CODES // 2]))
        return int(steps[0]) if np.all(steps == steps[0]) else 0

    def icp_ua(self, vctrl):
        """Mean pump current at vctrl, with the tracking of the pump's sweep."""
        scale = float(np.interp(vctrl, self.vctrl, self.icp_scale))
        return 0.5 * (self.icp_up_ua + self.icp_dn_ua) * scale

    def loop_gain(self, band, f_ghz, vctrl=None):
        """Fraction of the line's error removed per reference cycle, and the bandwidth in MHz.

        The pump is taken at vctrl, or where the band's mid-scale delay is an eighth of the period.
        """
        if vctrl is None:
            vctrl = self.lock_vctrl(band, f_ghz)
        gain = self.kdl_ps_per_v[band] * self.icp_ua(vctrl) / self.c_ctrl_ff * 1e-3
        if gain >= 1:
            return gain, math.inf       # overshoots every cycle, no first-order bandwidth
        return gain, -math.log(1 - gain) * f_ghz * 1e3 / (2 * math.pi)

    def lock_vctrl(self, band, f_ghz):
        """vctrl at which the band's mid-scale delay is an eighth of the period, held at the grid's ends."""
        delay = self.delay_ps[band]
        order = np.argsort(delay)
        return float(np.interp(1e3 / f_ghz / STAGES, delay[order], self.vctrl[order]))

    def mid_trim_delay(self, band, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.delay_ps[band]))

    def chain_trim_ps(self):
        """[band, threshold, stage, code]: each stage on the edge it shows after a rising reference."""
        return np.stack([self.trim_ps[edge][:, :, k, :] for k, edge in enumerate(CHAIN_EDGES)], axis=2)

    def trim_ratio(self):
        """The chain's trim table over the mid-scale curve at each threshold, for the plant."""
        ratio = self.chain_trim_ps()
        for band in range(BANDS):
            for threshold, vctrl in enumerate(self.trim_vctrl):
                ratio[band, threshold] /= self.mid_trim_delay(band, vctrl)
        return ratio

    def with_band_delay(self, band, extra_ps):
        """A copy with every stage of one band extra_ps slower, trim table included."""
        delay = self.delay_ps.copy()
        delay[band] += extra_ps
        trim = {edge: table.copy() for edge, table in self.trim_ps.items()}
        for table in trim.values():
            table[band] += extra_ps
        return replace(self, delay_ps=delay, trim_ps=trim)

    def spacing_offsets(self, seed):
        """Measured far-tap spacing offsets of a seed, rising edges; seeds past 20 reuse 1 to 20."""
        return self.spacing_offsets_ps[(seed - 1) % len(SEEDS) + 1]["rise"]

    def trim_reach_ps(self, band):
        """Least reach of any stage from mid-scale toward less and more delay, mid-way between the thresholds."""
        table = self.chain_trim_ps()[band].mean(axis=0)
        middle = table[:, TRIM_MID]
        return float(np.min(middle - table.min(axis=1))), float(np.min(table.max(axis=1) - middle))

    def trim_step_ps(self, band):
        """Largest and smallest one-code step of any stage on either threshold (signed)."""
        steps = np.diff(self.chain_trim_ps()[band], axis=-1)
        return float(steps.max()), float(steps.min())


def _need(table, key, where):
    if not isinstance(table, dict) or key not in table:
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


def _array(values, where, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: not an array of numbers") from None
    if shape is not None and array.shape != shape:
        raise ParameterError(f"{where}: shape {array.shape}, needs {shape}")
    if shape is None and (array.ndim != 1 or array.size < 2):
        raise ParameterError(f"{where}: needs two or more numbers")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}: not every entry is finite")
    return array


def _by_edge(table, where, shape):
    return {edge: _array(_need(table, edge, where), f"{where} {edge}", shape) for edge in EDGES}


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
        lsb[band] = _number(_need(_need(stage, "trim_lsb_ps", "stage.json"), str(band), "stage.json trim_lsb_ps"),
                            "trim_lsb_ps")
        kdl[band] = abs(_number(_need(_need(stage, "kdl_ps_per_v", "stage.json"), str(band),
                                      "stage.json kdl_ps_per_v"), "kdl_ps_per_v"))
    if np.any(lsb <= 0):
        raise ParameterError("stage.json trim_lsb_ps must be positive")
    sign = _need(stage, "trim_sign", "stage.json")
    if sign not in (1, -1):
        raise ParameterError(f"stage.json trim_sign is {sign!r}, not +1 or -1")
    return dict(vctrl=vctrl, delay_ps=delay, trim_lsb_ps=lsb, trim_sign=int(sign), vwin_lo=vwin_lo,
                vwin_hi=vwin_hi, kdl_ps_per_v=kdl, **_trim_table(stage, vctrl), **_line_taps(stage))


def _trim_table(stage, vctrl):
    bits = _need(stage, "trim_bits", "stage.json")
    if bits != TRIM_BITS:
        raise ParameterError(f"stage.json has a {bits!r}-bit trim, and the controller a {TRIM_BITS}-bit one")
    table = _need(stage, "trim_table", "stage.json")
    points = _array(_need(table, "vctrl_v", "stage.json trim_table"), "stage.json trim_table vctrl_v", (2,))
    if not vctrl[0] <= points[0] < points[1] <= vctrl[-1]:
        raise ParameterError("stage.json trim_table vctrl_v must rise and lie inside the vctrl table")
    bands = _need(table, "bands", "stage.json trim_table")
    trim = {edge: np.empty((BANDS, 2, STAGES, CODES)) for edge in EDGES}
    for band in range(BANDS):
        where = f"stage.json trim_table band {band}"
        for edge, values in _by_edge(_need(bands, str(band), "stage.json trim_table bands"), where,
                                     (2, STAGES, CODES)).items():
            if np.any(values <= 0):
                raise ParameterError(f"{where} {edge}: delays must be positive")
            trim[edge][band] = values
    return {"trim_vctrl": points, "trim_ps": trim}


def _line_taps(stage):
    taps = _by_edge(_need(stage, "tap_offset_ps", "stage.json"), "stage.json tap_offset_ps", (STAGES,))

    mismatch = _need(stage, "mismatch", "stage.json")
    where = "stage.json mismatch"
    sigma_mv = _number(_need(mismatch, "sigma_mv_1fin", where), f"{where} sigma_mv_1fin")
    band = _need(mismatch, "band", where)
    if band not in range(BANDS):
        raise ParameterError(f"{where} band is {band!r}, not 0 to 3")
    vctrl = _number(_need(mismatch, "vctrl_v", where), f"{where} vctrl_v")
    devices = _need(mismatch, "devices", where)
    seeds = _need(mismatch, "seeds", where)
    if not isinstance(seeds, dict) or sorted(seeds, key=str) != sorted(map(str, SEEDS)):
        raise ParameterError(f"{where} seeds must be exactly 1 to {SEEDS[-1]}")
    offsets = {seed: _by_edge(seeds[str(seed)], f"{where} seed {seed}", (STAGES,)) for seed in SEEDS}
    sigma = _by_edge(_need(mismatch, "sigma_ps", where), f"{where} sigma_ps", (STAGES,))
    note = (f"{sigma_mv:g} mV/sqrt(nfin) on {devices}, seeds 1 to {SEEDS[-1]}, "
            f"band {band} at vctrl {vctrl:.3f} V")
    return dict(tap_offset_ps=taps, spacing_offsets_ps=offsets, mismatch_sigma_ps=sigma,
                mismatch_band=int(band), mismatch_vctrl=vctrl, mismatch_note=note)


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
    if np.any(np.diff(table, axis=1) <= 0):
        raise ParameterError("helper.json: within a band the frequency must rise with the code")

    values = {key: _number(_need(helper, key, "helper.json"), f"helper.json {key}")
              for key in HELPER_SOURCED if key != "startup_ppm"}
    for key in ("jitter_ps_100ns", "jitter_ps_window", "pull_ppm_beat", "mux_sigma_ps"):
        if values[key] < 0:
            raise ParameterError(f"helper.json {key} is negative")
    for key in ("jitter_window_beats", "jitter_window_ns"):
        values[key] = _number(_need(helper, key, "helper.json"), f"helper.json {key}")
        if values[key] <= 0:
            raise ParameterError(f"helper.json {key} must be positive")
    values.update(_startup(helper))
    sources = _need(helper, "sources", "helper.json")
    for key in HELPER_SOURCED:
        if not isinstance(_need(sources, key, "helper.json sources"), str) or not sources[key].strip():
            raise ParameterError(f"helper.json sources: {key} has no description")
    return dict(helper_ghz=table, jitter_method=str(_need(helper, "jitter_method", "helper.json")),
                helper_sources={key: sources[key] for key in HELPER_SOURCED}, **values)


def _startup(helper):
    times = _array(_need(helper, "startup_us", "helper.json"), "helper.json startup_us")
    ppm = _array(_need(helper, "startup_ppm", "helper.json"), "helper.json startup_ppm", shape=times.shape)
    settle = _number(_need(helper, "startup_settle_us", "helper.json"), "helper.json startup_settle_us")
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ParameterError("helper.json startup_us must start at or after power-up and rise")
    if np.any(ppm <= -1e6):
        raise ParameterError("helper.json startup_ppm must stay above -1e6 (the ring runs)")
    if abs(ppm[-1]) > 50 or not times[0] <= settle <= times[-1]:
        raise ParameterError("helper.json startup ramp must end within 50 ppm, after startup_settle_us")
    return {"startup_us": times, "startup_ppm": ppm, "startup_settle_us": settle}


def _pump(pump, vctrl):
    keys = ("icp_up_ua", "icp_dn_ua", "c_ctrl_ff", "vpre_v", "reset_ps", "pd_offset_ps")
    values = {k: _number(_need(pump, k, "pump.json"), f"pump.json {k}") for k in keys}
    for k in ("icp_up_ua", "icp_dn_ua", "c_ctrl_ff"):
        if values[k] <= 0:
            raise ParameterError(f"pump.json {k} must be positive")

    # icp_up_ua and icp_dn_ua were measured with vctrl at the sweep's reference_v
    where = "pump.json icp_track"
    track = _need(pump, "icp_track", "pump.json")
    swept = _array(_need(track, "vctrl_v", where), f"{where} vctrl_v")
    current = _array(_need(track, "icp_ua", where), f"{where} icp_ua", shape=swept.shape)
    if np.any(np.diff(swept) <= 0):
        raise ParameterError(f"{where} vctrl_v must rise")
    if np.any(current <= 0):
        raise ParameterError(f"{where} icp_ua must be positive")
    middle = np.interp(_number(_need(track, "reference_v", where), f"{where} reference_v"), swept, current)
    values["icp_scale"] = np.interp(vctrl, swept, current) / middle
    return values


def build(stage, helper, pump, source):
    corners = {stage.get("corner"), helper.get("corner"), pump.get("corner")}
    if len(corners) != 1 or None in corners:
        raise ParameterError(f"the three parameter files disagree on the corner: {sorted(map(str, corners))}")
    line = _stage(stage)
    return Params(corner=corners.pop(), source=source, **line, **_helper(helper), **_pump(pump, line["vctrl"]))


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


def load_packed(path, source=None):
    """Parameters from one file holding the three sets under stage, helper and pump."""
    doc = _read(path)
    sections = [_need(doc, name, Path(path).name) for name in ("stage", "helper", "pump")]
    return build(*sections, source=source or f"packed ({Path(path).name})")


def placeholder():
    return load_packed(PLACEHOLDER, source="placeholder")


def helper_rows(params, source="helper.json"):
    """Every helper parameter the model uses, as (name, value, where it came from)."""
    where = f"{source}, {params.source}"
    sources = params.helper_sources
    return [
        ("helper bands", f"{params.helper_ghz[:, 0].min():.3f} to {params.helper_ghz[:, -1].max():.3f} GHz over "
                         f"{HELPER_BANDS} bands", where),
        ("helper jitter over 100 ns", f"{params.jitter_ps_100ns:g} ps",
         f"{where}: {sources['jitter_ps_100ns']} ({params.jitter_method})"),
        ("helper jitter over one window", f"{params.jitter_ps_window:g} ps at N_b {params.jitter_window_beats:g} "
                                          f"({params.jitter_window_ns:g} ns)", f"{where}: {sources['jitter_ps_window']}"),
        ("pulling, mean", f"{params.pull_ppm_mean:g} ppm", f"{where}: {sources['pull_ppm_mean']}"),
        ("pulling over the beat", f"{params.pull_ppm_beat:g} ppm peak to peak", f"{where}: {sources['pull_ppm_beat']}"),
        ("mux branch sigma", f"{params.mux_sigma_ps:g} ps", f"{where}: {sources['mux_sigma_ps']}"),
        ("helper start-up", f"runs from {params.startup_us[0]:.2f} us, within 50 ppm from "
                            f"{params.startup_settle_us:.2f} us", f"{where}: {sources['startup_ppm']}"),
    ]

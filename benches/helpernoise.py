"""Accumulated jitter of the helper ring at one band and code, by kicks and .noise."""

import math
import re

import numpy as np

import ringnoise
from calfe import helper_sources
from measure import MeasureError, crossings, read_table
from ngspice import BenchError

KICK_NODE = "xosc.r2"
RING = ("xosc.r1", "xosc.r2", "xosc.r3")
BIAS = ("xdac.pg", "xdac.pgf", "xdac.nr", "xdac.rs", "xdac.fn", "xdac.pf", "xdac.pff", "ibias", "ifine",
        "xosc.pb", "xosc.nb", "xosc.pbq", "xosc.nbq", "xosc.pbf", "xosc.nbf")
BIAS_DEVICES = re.compile(r"^([nr]\.)?(xdac\.|xosc\.(n_(d0|lf|pd|pm|nd|g[dfpmn]|g[ls]\d)|r_[pn]f)$|n_)")
CHARGE = 0.2e-15

# hbuf loads: each sampler's input device (2 fins slvt) and div8's first stage
# (4 fins each way), with their wires
HBUF_LOADS = """n_lda 0 outa 0 0 nmos_slvt l=20n nfin=2
n_ldb 0 outb 0 0 nmos_slvt l=20n nfin=2
n_lddp vdd outd vdd vdd pmos_rvt l=20n nfin=4
n_lddn 0 outd 0 0 nmos_rvt l=20n nfin=4
cwa outa 0 {1f*wire*cfac}
cwb outb 0 {1f*wire*cfac}
cwd outd 0 {0.5f*wire*cfac}"""
KICK_WIDTH = 2e-12
PHASES = 10
SPACING = 3
SETTLE = 3e-9
PERIOD_CYCLES = 5
LEAD = 8
BIAS_POINTS = 5
STEP = 2e-12
OFFSET_EDGES = (1e6, 3e6, 10e6, 100e6, 1e10)


SETTLED = {}


class NoOperatingPoint(BenchError):
    pass


def settled_filters(run):
    """Settled voltages ahead of the hdac's filters (pg, pf) and the helper's (pb, nb).

    They come from an operating point of the hdac and the helper with the ring
    held, which is where every filter ends up. pb and nb carry the fixed part of
    the current only, so no band or code moves them. The operating point is
    found once a run folder and corner.
    """
    key = (str(run.folder), tuple(sorted(run.settings.items())))
    if key not in SETTLED:
        SETTLED[key] = filter_point(run)
    return SETTLED[key]


def filter_point(run):
    vdd = run.settings["vdd"]
    nodes = ("xdac.pg", "xdac.pf", "xosc.pb", "xosc.nb")
    body = "\n".join([
        f"vdd vdd 0 {vdd}",
        "ven en 0 0",
        *[f"vb{k} band{k} 0 0" for k in range(4)],
        *[f"vc{k} code{k} 0 0" for k in range(9)],
        "xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd 0 hdac",
        "xosc band3 band2 band1 band0 ibias ifine en hclk vdd 0 helper",
        "* rshunt gives the idle DAC elements' stack nodes a path at -40 C",
        ".options rshunt=1e10",
        ".control",
        "op",
        *[f"print v({node})" for node in nodes],
        'echo "analysis done"',
        ".endc",
    ])
    log = run.simulate(run.deck("filter_start", "* hdac and helper: settled bias filters", body))
    values = printed(log, nodes, "", "operating point value")
    for node in nodes:
        if not 0.1 < values[node] < vdd - 0.1:
            raise BenchError(f"the bias did not start ({node} at {values[node]:.3f} V)")
    return values


# Starving devices of one stage as the ring has them: the base device and
# the band legs on the filtered gates (pbq, nbq), the fine device on the
# unfiltered fine chain (pbf, nbf). A band leg has the base's gate and length,
# so it is counted as extra fins on the base.
STARVING = {"p": ("xosc.pbq", 40, (2, 4, 8, 16), "xosc.pbf", 4),
            "n": ("xosc.nbq", 20, (1, 2, 4, 8), "xosc.nbf", 2)}
RAMP_STOP = 120e-6
RAMP_STEP = 50e-9
RAMP_POINTS = 500
RAMP_STILL = 5.0
RAMP_RUNNING = 0.5


def replica_lines(band, vdd):
    """One stage's starving current on each side, through replicas with their drains at mid-supply."""
    lines = [f"vmid mid 0 {vdd / 2:g}"]
    for side, (coarse, base, legs, fine, fins) in STARVING.items():
        kind, rail = ("pmos_rvt", "vdd") if side == "p" else ("nmos_rvt", "0")
        total = base + sum(leg for bit, leg in enumerate(legs) if (band >> bit) & 1)
        for name, gate, count in (("c", coarse, total), ("f", fine, fins)):
            lines += [f"n_r{side}{name} d{side}{name} {gate} {rail} {rail} {kind} l=40n nfin={count}",
                      f"vm{side}{name} d{side}{name} mid 0"]
    return lines


def held_sources(vdd, band, code):
    return [
        "ven en 0 0",
        *[f"vb{k} band{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4)],
        *[f"vc{k} code{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(9)],
        "xdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias ifine vdd 0 hdac",
        "xosc band3 band2 band1 band0 ibias ifine en hclk vdd 0 helper",
    ]


def stage_current(table, side):
    """Starving current of one stage side from the replica currents, in A."""
    return np.abs(table[f"i(vm{side}c)"]) + np.abs(table[f"i(vm{side}f)"])


def effective_current(table):
    """A stage's rise and fall each take a time set by their own side's current, so they add as 1/I."""
    rise, fall = stage_current(table, "p"), stage_current(table, "n")
    total = rise + fall
    return np.where(total > 0, 2 * rise * fall / np.where(total > 0, total, 1.0), 0.0)


def tuning_exponent(run, band, low_ghz, high_ghz):
    """d ln f / d ln I of the ring, from its measured span over the codes and the currents at codes 0 and 511."""
    vdd = run.settings["vdd"]
    currents = []
    for code in (0, 511):
        body = "\n".join([
            f"vdd vdd 0 {vdd}",
            *held_sources(vdd, band, code),
            *replica_lines(band, vdd),
            "* rshunt gives the idle DAC elements' stack nodes a path at -40 C",
            ".options rshunt=1e10",
            ".control",
            "op",
            *[f"print i(vm{side}{kind})" for side in "pn" for kind in "cf"],
            'echo "analysis done"',
            ".endc",
        ])
        log = run.simulate(run.deck(f"tuning_{code}", "* hdac and helper, ring held: starving currents", body))
        values = {}
        for side in "pn":
            for kind in "cf":
                found = re.findall(rf"^i\(vm{side}{kind}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
                if not found:
                    raise BenchError(f"no current through vm{side}{kind} at code {code}")
                values[f"i(vm{side}{kind})"] = np.array([float(found[-1])])
        currents.append(float(effective_current(values)[0]))
    return current_exponent(low_ghz, high_ghz, *currents)


def current_exponent(low_ghz, high_ghz, low_current, high_current):
    """d ln f / d ln I between two codes of one band."""
    if not high_current > low_current > 0:
        raise MeasureError(f"the starving current does not rise from code 0 to 511 ({low_current:.4g} "
                           f"to {high_current:.4g} A)")
    if not high_ghz > low_ghz > 0:
        raise MeasureError("the band's frequency does not rise from code 0 to 511")
    return math.log(high_ghz / low_ghz) / math.log(high_current / low_current)


def startup_ramp(run, band, code, exponent):
    """The helper's frequency against time from power-up, in ppm of its settled value.

    The ring is held, every filter capacitor starts empty, and one stage's
    starving current is read through replicas. The currents map to frequency
    through the ring's own tuning exponent. Returns
    the times (s) from power-up, the offsets (ppm) from the settled frequency,
    the time the ring reaches half its frequency and the last time it is more
    than 50 ppm off.
    """
    vdd = run.settings["vdd"]

    # The supply and the reference come up in nanoseconds, so the run starts
    # from the operating point with every filter capacitor held empty. A
    # supply ramp over the reference's start-up stopped on "Timestep too
    # small" at xdac.pg with the long step this run needs.
    body = "\n".join([
        f"vdd vdd 0 {vdd}",
        *held_sources(vdd, band, code),
        *replica_lines(band, vdd),
        f".ic v(xdac.pgf)={vdd} v(xdac.pff)={vdd} v(xosc.pbq)={vdd} v(xosc.nbq)=0",
        "* 1 GOhm on every node lets tt, ss and ff take 50 ns steps, where 10 GOhm stopped on",
        "* \"Timestep too small\" at xdac.pg at ff and -40 C even at 25 ns (100 ns stops at tt);",
        "* its 0.7 nA is under 3 % of the smallest branch current, and the ramp at ff matched",
        "* a 10 ns step with 10 GOhm within 0.1 us. With the larger ring and 257-fin DAC",
        "* segments trapezoidal steps stopped the same way at tt at 0.95 us, and gear did not",
        ".options rshunt=1e9 method=gear",
        ".control",
        f"tran {RAMP_STEP / 10:g} {RAMP_STOP:g} 0 {RAMP_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ramp.txt " + " ".join(f"i(vm{side}{kind})" for side in "pn" for kind in "cf"),
        'echo "analysis done"',
        ".endc",
    ])
    run.simulate(run.deck("startup", "* hdac and helper from power-up, ring held: bias filters settling", body))
    return ramp(read_table(run.folder / "ramp.txt"), exponent, RAMP_STOP)


def ramp(table, exponent, stop):
    """Start-up ramp from the replica currents of a power-up run that should reach `stop` (s)."""
    time = table["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the power-up run ends at {time[-1] * 1e6:.1f} us, short of {stop * 1e6:g} us")
    current = effective_current(table)
    if not np.all(np.isfinite(current)) or current[-1] <= 0:
        raise MeasureError("no starving current at the end of the power-up run")
    ratio = np.maximum(current / current[-1], 1e-9) ** exponent
    ppm = (ratio - 1) * 1e6
    tail = time >= 0.9 * stop
    if np.ptp(ppm[tail]) > RAMP_STILL:
        raise MeasureError(f"the helper still moves {np.ptp(ppm[tail]):.1f} ppm over the last tenth of the "
                           f"power-up run")
    running = time[np.nonzero(ratio >= RAMP_RUNNING)[0][0]]
    off = np.nonzero(np.abs(ppm) > 50)[0]
    settled = time[off[-1] + 1] if off.size else time[0]
    grid = np.linspace(running, time[-1], RAMP_POINTS)
    return grid, np.interp(grid, time, ppm), running, settled


def start_lines(run):
    """Supply ramp with every bias filter already at its settled voltage.

    The filters take microseconds to settle, far longer than any helper
    transient, so their capacitors start charged. The deck runs with uic, where
    vdd is still 0 V at the start. pgf, pff and pbq hang on capacitors to vdd, so
    they start at their settled voltage less vdd and the ramp lifts them into
    place, while nbq hangs on a capacitor to vss and starts where it settles.
    """
    vdd = run.settings["vdd"]
    settled = settled_filters(run)
    return [f"vdd vdd 0 pwl(0 0 100p {vdd})",
            f".ic v(xdac.pgf)={settled['xdac.pg'] - vdd:.6f} v(xdac.pff)={settled['xdac.pf'] - vdd:.6f} "
            f"v(xosc.pbq)={settled['xosc.pb'] - vdd:.6f} "
            f"v(xosc.nbq)={settled['xosc.nb']:.6f}"]


def kick_deck(run, band, code, period, kicks=True):
    """Ring, DAC and buffers as in the product, with +-q kicks into one ring node.

    Without kicks the deck only runs the ring long enough to measure its period.
    """
    vdd = run.settings["vdd"]
    start = SETTLE + LEAD * period
    times, signs = ringnoise.kick_times(start, period, PHASES, SPACING)
    stop = times[-1] + (SPACING + 1) * period if kicks else SETTLE + PERIOD_CYCLES * period
    name = "kicks" if kicks else "period"
    body = "\n".join([
        *start_lines(run),
        *[line for line in helper_sources(vdd, band, code).splitlines()
          if not line.startswith(("xdiv", "cclk"))],
        HBUF_LOADS.replace("outa", "hda").replace("outb", "hdb").replace("outd", "hdd"),
        "",
        "* charge kicks" if kicks else "",
        ringnoise.kick_source("ikick", KICK_NODE, times, signs, CHARGE, KICK_WIDTH) if kicks else "",
        ".option klu",
        ".control",
        f"tran {STEP:g} {stop:.5e} 0 {STEP:g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(hclk) " + " ".join(f"v({node})" for node in RING),
        *BIAS_PRINTS,
        'echo "analysis done"',
        ".endc",
    ])
    return run.deck(f"helper_{name}", f"* helper: {'charge kicks into a ring node' if kicks else 'free-running period'}",
                    body), times, signs


def free_period(run, band, code, period_guess):
    """The ring's own period at this band and code, from a short run without kicks."""
    deck, _, _ = kick_deck(run, band, code, period_guess, kicks=False)
    run.simulate(deck)
    table = read_table(run.folder / "period.txt")
    edges = crossings(table["time"], table["v(hclk)"], run.settings["vdd"] / 2, "rise", order=3)
    edges = edges[edges > SETTLE]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} settled ring edges for the period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def bias_points(table, vdd, period_guess, count=BIAS_POINTS):
    """Ring node voltages at `count` phases of one settled cycle before the kicks."""
    time = table["time"]
    edges = crossings(time, table["v(hclk)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    if edges.size < 3:
        raise MeasureError("the ring did not run before the kicks")
    start, stop = edges[0], edges[1]
    phases = (np.arange(count) + 0.5) / count
    at = start + phases * (stop - start)
    levels = np.array([[np.interp(t, time, table[f"v({node})"]) for node in RING] for t in at])
    return phases, levels


def noise_deck(run, band, code, levels, bias, probe=False):
    """Ring with its nodes held at each bias point, noise current into the kicked node.

    With probe set, the deck only looks for the operating point at the first
    bias point, so that a deck with none fails in seconds.
    """
    vdd = run.settings["vdd"]
    sources = helper_sources(vdd, band, code)
    sources = "\n".join(line for line in sources.splitlines()
                        if not line.startswith(("xhbuf", "xdiv", "cclk")))
    hold = []
    for k, node in enumerate(RING, start=1):
        hold.append(f"vf{k} f{k} 0 {levels[0][k - 1]:.5f}")
        hold.append(f"vs{k} f{k} {node} 0")
    loop = ["op", "print v(sense)"] if probe else []
    for point, level in enumerate([] if probe else levels):
        loop += [f"alter vf{k} dc = {level[k - 1]:.5f}" for k in range(1, 4)]
        loop += [
            "noise v(sense) vin dec 3 1e3 2e10 1",
            "setplot previous",
            f"wrdata noise{point}.txt all",
        ]
    nodesets = " ".join(f"v({node})={value:.5f}" for node, value in (bias or {}).items())
    body = "\n".join([
        f"vdd vdd 0 {vdd}",
        "vin xin 0 dc 0 ac 1",
        "rin xin 0 1k",
        sources,
        "",
        "* ring nodes held, current into the kicked node read as a voltage",
        *hold,
        "hsense sense 0 vs2 1",
        f".nodeset {nodesets}" if nodesets else "",
        "* rshunt gives the stack nodes between two off devices a path, without which",
        "* gmin stepping finds no operating point at -40 C; its noise is far below any device's",
        ".options rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *loop,
        'echo "analysis done"',
        ".endc",
    ])
    name = "helper_noise_probe" if probe else "helper_noise"
    return run.deck(name, "* helper: noise at the cycle's bias points", body)


def device_spectra(folder, points):
    """Per-device noise power into the kicked node, [bias point, frequency], and the grid."""
    spectra, freq = {}, None
    for point in range(points):
        table = read_table_freq(folder / f"noise{point}.txt")
        grid = table["frequency"]
        if freq is None:
            freq = grid
        elif grid.shape != freq.shape or np.any(np.abs(grid / freq - 1) > 1e-9):
            raise MeasureError("noise grids differ between bias points")
        names = [n for n in table if n.startswith("onoise_")
                 and (n + "_id" in table or n + "_thermal" in table)]
        if not names:
            raise MeasureError(f"no per-device noise in noise{point}.txt")
        for name in names:
            spectra.setdefault(name[len("onoise_"):], []).append(table[name] ** 2)
    for name, rows in spectra.items():
        if len(rows) != points:
            raise MeasureError(f"{name} is missing at some bias points")
    return freq, {name: np.array(rows) for name, rows in spectra.items()}


def read_table_freq(path):
    """A wrdata table whose scale is frequency."""
    text = path.read_text() if path.exists() else ""
    if not text.strip():
        raise MeasureError(f"no noise table {path.name}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    names = lines[0]
    if names[0] != "frequency":
        raise MeasureError(f"{path.name}: first column is {names[0]!r}, not frequency")
    data = np.array([[float(x) for x in row] for row in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path.name}: rows do not match the named columns")
    return {name: data[:, i] for i, name in enumerate(names)}


BIAS_PRINTS = ["let last = length(time) - 1", *[f"print v({node})[last]" for node in BIAS]]


def printed(log, nodes, index, what):
    """Node voltages that ngspice printed as v(node)<index> = value, the last of each."""
    values = {}
    for node in nodes:
        found = re.findall(rf"^v\({re.escape(node)}\){re.escape(index)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise BenchError(f"no {what} of {node}")
        values[node] = float(found[-1])
    return values


def settled_bias(log):
    """Bias node voltages printed at the end of a transient, for .nodeset."""
    return printed(log, BIAS, "[last]", "settled value in the transient")


def jitter(run, band, code, frequency, bias_guess):
    """Accumulated jitter over 100 ns (s), L(1 MHz) in dBc/Hz and a note of the method.

    bias_guess holds the bias voltages from an earlier transient of the same
    blocks, as a start for the first operating point.
    """
    vdd = run.settings["vdd"]
    period = 1 / frequency

    # look for the operating point first, so that a temperature where there is
    # none costs one short attempt and no kick run
    try:
        run.simulate(noise_deck(run, band, code, [[vdd / 2, vdd, 0.0]], bias_guess, probe=True))
    except BenchError:
        # the simulator's own words stay in its log, so that no error line is printed
        raise NoOperatingPoint(f"ngspice finds no DC operating point for the held ring at "
                               f"{run.settings['name']} {run.settings['temp']:g} C") from None

    # The kicks are placed on the ring's own period. With a guess 1 % off, the
    # golden-ratio phases drifted into three clusters and missed the peak of
    # the sensitivity, which moved the figure by a third between nearby codes.
    period = free_period(run, band, code, period)
    deck, times, signs = kick_deck(run, band, code, period)
    log = run.simulate(deck)
    table = read_table(run.folder / "kicks.txt")
    bias = settled_bias(log)
    edges = crossings(table["time"], table["v(hclk)"], vdd / 2, "rise", order=3)
    h_phases, h_values, ring_period = ringnoise.impulse_sensitivity(edges, times, signs, CHARGE)

    phases, levels = bias_points(table, vdd, period)
    try:
        run.simulate(noise_deck(run, band, code, levels, bias))
    except BenchError:
        raise NoOperatingPoint(f"ngspice loses the DC operating point of the held ring at "
                               f"{run.settings['name']} {run.settings['temp']:g} C") from None
    freq, spectra = device_spectra(run.folder, len(levels))
    weights = {name: 9 if BIAS_DEVICES.match(name) else 3 for name in spectra}
    f0 = 1 / ring_period
    terms, whites = ringnoise.device_terms(h_phases, h_values, phases, spectra, weights, freq, f0)
    coloured = sum(terms.values())
    white = sum(whites.values())
    sigma = ringnoise.accumulated_jitter(freq, coloured, white)
    s_y = np.exp(np.interp(math.log(1e6), np.log(freq), np.log(np.maximum(coloured, 1e-300)))) + white
    dbc = 10 * math.log10(s_y * f0 ** 2 / (2 * 1e6 ** 2))
    share = ringnoise.accumulated_jitter(freq, coloured * 1e-9, white) / sigma

    # where it comes from, by device and by offset
    devices, offsets = ringnoise.jitter_shares(freq, terms, whites, OFFSET_EDGES)
    return {"sigma": sigma, "dbc_1mhz": dbc, "f0": f0, "white_share": share,
            "h_peak": float(np.max(np.abs(h_values))), "devices": devices, "offsets": offsets,
            "freq": freq, "coloured": coloured, "white": white}


def window_jitter(noise, window):
    """Jitter over one spacing window (s), as the compare sees it, and its white part alone."""
    whole = ringnoise.window_jitter(noise["freq"], noise["coloured"], noise["white"], window)
    white = ringnoise.window_jitter(noise["freq"], 0 * noise["coloured"], noise["white"], window)
    return whole, white


def breakdown_lines(noise, count=12):
    """Comment lines naming the largest shares of the accumulated variance."""
    lines = [f"# {name}: {share * 100:.1f} % of the variance" for name, share in noise["devices"][:count]]
    for band, share in noise["offsets"]:
        label = band if isinstance(band, str) else f"{band[0] / 1e6:g} to {band[1] / 1e6:g} MHz"
        lines.append(f"# offsets {label}: {share * 100:.1f} %")
    return lines


def method_note(noise, band, code, where):
    """How jitter_ps_100ns was made, for helper.json."""
    return (f"estimate: ngspice has no periodic noise analysis and its devices are silent in "
            f"transient, so the impulse sensitivity of ring node r2 comes from {2 * PHASES} charge "
            f"kicks of {CHARGE * 1e15:g} fC in one transient, timed on the ring's own period from a "
            f"short run before it, and the noise current into r2 from "
            f".noise (thermal and flicker, every device) with the ring nodes held at "
            f"{BIAS_POINTS} points of the cycle. Stage devices count three times (three stages), "
            f"bias and DAC devices nine (the same noise in every stage). Each device's noise at the "
            f"ring frequency counts once, in the white rate, and only its excess over that floor "
            f"is upconverted as frequency noise, which is integrated from "
            f"{ringnoise.FLICKER_FROM / 1e6:g} MHz. Band {band}, code {code}, "
            f"{noise['f0'] / 1e9:.4f} GHz, {where}; L(1 MHz) {noise['dbc_1mhz']:.1f} dBc/Hz, "
            f"white part {noise['white_share'] * 100:.0f} % of the rms")

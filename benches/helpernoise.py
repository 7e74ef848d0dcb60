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

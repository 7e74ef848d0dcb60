"""Helper phase noise: impulse sensitivity from charge kicks, noise at the cycle's bias points,
accumulated jitter, and pulling against the sampling phase."""

import math

import numpy as np

from measure import MeasureError

TAU = 100e-9
GOLDEN = (math.sqrt(5) - 1) / 2

# Frequency wander slower than one beat (1.9 MHz at N_b = 1,667 and 3.2 GHz) is
# common to a window and the beat it is divided by, so it cancels in the count.
FLICKER_FROM = 1e6


def kick_times(start, period, phases, spacing):
    """Kick instants and signs: each phase gets a +q and a -q kick, `spacing` cycles apart.

    Pairing the signs cancels any slow numerical drift of the ring's phase, which
    otherwise reads as a DC offset of the sensitivity. The phases follow the
    golden ratio rather than a ramp, so that a ring a little off its expected
    period still has its kicks spread over the whole cycle.
    """
    if phases < 4 or spacing < 3:
        raise MeasureError("need at least 4 phases and 3 cycles between kicks")
    times, signs = [], []
    for index in range(2 * phases):
        offset = ((index // 2) * GOLDEN) % 1.0
        times.append(start + (index * spacing + offset) * period)
        signs.append(1 if index % 2 == 0 else -1)
    return np.array(times), np.array(signs)


def kick_source(name, node, times, signs, charge, width):
    """Triangular current pulses of area +-charge into node."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time, sign in zip(times, signs):
        points.append(f"{time:.6e} 0 {time + width / 2:.6e} {sign * peak:.6e} {time + width:.6e} 0")
    return f"{name} 0 {node} pwl({' '.join(points)})\n"


def impulse_sensitivity(edges, times, signs, charge, least=8):
    """Timing shift per unit charge h(phase) in s/C, at the phase of each kick pair.

    edges are the ring's rising output edges. The phase is taken from the last
    edge before the + kick, in units of one period. A positive h means a
    positive charge makes the following edges late.
    """
    edges = np.asarray(edges, float)
    if charge <= 0:
        raise MeasureError("kick charge must be positive")
    if len(times) != len(signs) or len(times) % 2:
        raise MeasureError("kicks must come in +/- pairs")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    count = int(np.count_nonzero(edges < times[0]))
    if count < least:
        raise MeasureError(f"{count} edges before the first kick, {least} needed")
    # only the settled edges just before the kicks set the free-running period
    index = np.arange(edges.size)
    fit = np.polyfit(index[count - least:count], edges[count - least:count], 1)
    period = fit[0]
    residual = edges - np.polyval(fit, index)

    def level(time):
        """Residual at the last edge before `time`."""
        position = np.searchsorted(edges, time) - 1
        if position < 0:
            raise MeasureError("a kick comes before any edge")
        return residual[position], edges[position]

    shifts, phases = [], []
    bounds = list(times[1:]) + [edges[-1] + 1e-15]
    for time, sign, until in zip(times, signs, bounds):
        ahead, _ = level(time)
        after, last = level(until)
        if last <= time + period:
            raise MeasureError(f"no settled edge between the kick at {time:.4g} s and the next one")
        shifts.append(sign * (after - ahead))
        if sign > 0:
            _, edge = level(time)
            phases.append(((time - edge) / period) % 1.0)
    shifts = np.array(shifts)
    sensitivity = (shifts[0::2] + shifts[1::2]) / (2 * charge)
    order = np.argsort(phases)
    return np.array(phases)[order], sensitivity[order], period


def periodic_interp(phases, values, at):
    """Linear interpolation of a function of phase (period 1)."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    xp = np.concatenate([phases - 1, phases, phases + 1])
    fp = np.concatenate([values, values, values])
    return np.interp(np.asarray(at, float) % 1.0, xp, fp)


def white_floor(freq, spectrum, f0):
    """Each bias point's noise at the ring frequency, read log-log off [bias point, frequency]."""
    freq = np.asarray(freq, float)
    spectrum = np.asarray(spectrum, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or spectrum.shape[-1] != freq.size:
        raise MeasureError("frequency grid must rise and match the spectrum")
    if not freq[0] < f0 <= freq[-1]:
        raise MeasureError(f"the ring frequency {f0:.4g} Hz lies outside the noise grid")
    logs = np.log(np.maximum(spectrum, 1e-300))
    return np.exp(np.array([np.interp(math.log(f0), np.log(freq), row) for row in np.atleast_2d(logs)]))


def white_rate(h_phases, h_values, bias_phases, white):
    """Cycle average of h^2 S for the white noise at f0 of one node, times the three nodes."""
    h = periodic_interp(h_phases, h_values, bias_phases)
    return 3 * float(np.mean(h ** 2 * np.asarray(white, float)))


def device_terms(h_phases, h_values, bias_phases, spectra, weights, freq, f0):
    """Each device's coloured fractional frequency noise S_y on the grid freq, and its white rate.

    spectra maps a device name to an array [bias point, frequency] of its noise
    current into the kicked node in A^2/Hz. weights maps the name to how often
    the device's contribution counts: 3 for a stage device (three independent
    stages), 9 for a bias device (the same noise in all three stages).

    The white rate holds each device's floor (its noise at f0) through the
    cycle average of h^2, which already contains the DC term of h. The
    coloured part therefore upconverts only the excess over that floor,
    through the cycle average of |h| sqrt(S), or the floor would count twice.
    A bias device's floor reaches every stage at once, so its DC term counts
    weight - 3 more times in the white rate.
    """
    if not spectra:
        raise MeasureError("no noise spectra")
    h = periodic_interp(h_phases, h_values, bias_phases)
    terms, whites = {}, {}
    for name, spectrum in spectra.items():
        spectrum = np.asarray(spectrum, float)
        if spectrum.ndim != 2 or spectrum.shape[0] != len(bias_phases):
            raise MeasureError(f"{name}: spectrum does not match the bias points")
        if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
            raise MeasureError(f"{name}: negative or non-finite noise")
        weight = weights[name]
        if weight < 3:
            raise MeasureError(f"{name}: weight {weight} is below one stage's 3")
        floor = white_floor(freq, spectrum, f0)
        excess = np.maximum(spectrum - floor[:, None], 0.0)
        c0 = np.mean(np.abs(h)[:, None] * np.sqrt(excess), axis=0)
        terms[name] = weight * c0 ** 2
        coherent = np.mean(np.abs(h) * np.sqrt(floor)) ** 2
        whites[name] = white_rate(h_phases, h_values, bias_phases, floor) + (weight - 3) * coherent
    return terms, whites


def offset_variance(freq, s_y, low, high, tau=TAU, points=4000):
    """Timing variance over tau (s^2) from the coloured S_y between offsets low and high.

    s_y is given on the grid freq and interpolated log-log, held beyond its ends.
    """
    freq = np.asarray(freq, float)
    s_y = np.asarray(s_y, float)
    if freq.size < 2 or freq.shape != s_y.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency grid must rise and match the spectrum")
    if np.any(s_y < 0) or not np.all(np.isfinite(s_y)):
        raise MeasureError("noise must not be negative")
    if not 0 < low < high:
        raise MeasureError("offset band must have 0 < low < high")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    floor = np.log(np.maximum(s_y, 1e-300))
    coloured = np.exp(np.interp(np.log(grid), np.log(freq), floor))
    kernel = 4 * np.sin(math.pi * grid * tau) ** 2 / (2 * math.pi * grid) ** 2
    return float(np.trapezoid(coloured * kernel, grid))


def accumulated_jitter(freq, s_y, white, tau=TAU, f_min=FLICKER_FROM, points=4000):
    """rms of the timing error accumulated over tau, in s.

    s_y is the coloured part of the fractional frequency noise on the grid freq
    (interpolated log-log, held beyond its ends), white its white part. The
    coloured part is integrated from f_min.
    """
    s_y = np.asarray(s_y, float)
    if np.any(s_y < 0) or not np.all(np.isfinite(s_y)) or not white >= 0:
        raise MeasureError("noise must not be negative")
    if not np.any(s_y > 0) and white == 0:
        raise MeasureError("no noise at all")
    top = 1e3 / tau
    variance = offset_variance(freq, s_y, f_min, top, tau, points)
    logs = np.log(np.maximum(s_y, 1e-300))
    held = np.exp(np.interp(math.log(top), np.log(np.asarray(freq, float)), logs))
    variance += held / (2 * math.pi ** 2 * top) + white * tau / 2
    return math.sqrt(variance)


def compare_kernel(freq, window, windows=8):
    """|G(f)|^2 of the spacing compare 8 S - N_b, in timing over one window of length `window`.

    The window's helper phase counts 7/8 and the rest of the beat's seven
    windows -1/8, because N_b comes from the same beats. g(t) has zero area,
    so wander slower than the beat cancels.
    """
    omega = 2 * math.pi * np.asarray(freq, float)
    rest = (windows - 1) * window
    share = (windows - 1) / windows
    start = (1 - np.exp(-1j * omega * window)) / (1j * omega)
    later = np.exp(-1j * omega * window) * (1 - np.exp(-1j * omega * rest)) / (1j * omega)
    return np.abs(share * start - later / windows) ** 2


def window_jitter(freq, s_y, white, window, windows=8, points=20000):
    """Jitter over one spacing window as the calibration sees it, in s.

    This is the rms error of the compare 8 S - N_b over one window, divided by
    sqrt(7/8), which is the figure a helper with white frequency noise alone
    would need to give the same error. The coloured part is integrated from
    the bottom of its grid, since the compare itself removes slow wander.
    """
    freq = np.asarray(freq, float)
    s_y = np.asarray(s_y, float)
    if freq.size < 2 or freq.shape != s_y.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency grid must rise and match the spectrum")
    if np.any(s_y < 0) or not np.all(np.isfinite(s_y)) or not white >= 0:
        raise MeasureError("noise must not be negative")
    if not window > 0 or windows < 2:
        raise MeasureError("a window must be positive and a beat hold two or more")
    share = (windows - 1) / windows
    top = 30 / window
    grid = np.logspace(math.log10(freq[0]), math.log10(top), points)
    logs = np.log(np.maximum(s_y, 1e-300))
    coloured = np.exp(np.interp(np.log(grid), np.log(freq), logs))
    variance = float(np.trapezoid(coloured * compare_kernel(grid, window, windows), grid))

    # above top the kernel averages to the sum of its squared steps over omega^2
    steps = share ** 2 + 1 + 1 / windows ** 2
    variance += coloured[-1] * steps / (4 * math.pi ** 2 * top)
    variance += white * window * share / 2
    return math.sqrt(variance / share)


def jitter_shares(freq, terms, whites, edges, tau=TAU):
    """Where the accumulated variance comes from, as fractions of the whole.

    terms maps a device to its coloured S_y and whites to its white rate.
    Returns (by device, sorted largest first; by offset band between
    consecutive edges, with the white part under "white"). The coloured part
    above the last edge is left out, so the offset bands need not sum to one.
    """
    if set(terms) != set(whites):
        raise MeasureError("coloured and white parts name different devices")
    edges = list(edges)
    if len(edges) < 2 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError("offset edges must rise")
    if not any(np.any(np.asarray(t, float) > 0) for t in terms.values()) and not any(
            w > 0 for w in whites.values()):
        raise MeasureError("no noise at all")
    device = {name: offset_variance(freq, terms[name], edges[0], edges[-1], tau)
              + whites[name] * tau / 2 for name in terms}
    total = sum(device.values())
    if total <= 0:
        raise MeasureError("no noise at all")
    whole = sum(np.asarray(t, float) for t in terms.values())
    bands = [((low, high), offset_variance(freq, whole, low, high, tau) / total)
             for low, high in zip(edges, edges[1:])]
    bands.append(("white", sum(whites.values()) * tau / 2 / total))
    ranked = sorted(((name, value / total) for name, value in device.items()),
                    key=lambda item: -item[1])
    return ranked, bands


def sampling_phase(helper_edges, clock_edges):
    """Phase of each helper edge after the latest sampler clock edge, in helper periods."""
    helper_edges = np.asarray(helper_edges, float)
    clock_edges = np.asarray(clock_edges, float)
    position = np.searchsorted(clock_edges, helper_edges) - 1
    if np.any(position < 0):
        raise MeasureError("a helper edge comes before the first clock edge")
    period = np.median(np.diff(helper_edges))
    return ((helper_edges - clock_edges[position]) / period) % 1.0


def pulling(helper_edges, clock_edges, free_frequency, harmonics=2, window=1 / 8, drift=0.0, at=0.0):
    """Mean pull and its swing over the beat, both in ppm of the free frequency.

    The free-running frequency is free_frequency at time `at` and moves by
    drift (Hz/s) on either side, so that the ring's own drift, measured while
    the samplers idle, is not read as pulling. The mean is taken over exactly
    one beat from the first edge, so that no sampling phase counts twice.
    Each period's frequency is fitted against the sampling phase with a few
    harmonics, the fit is averaged over a sliding window of one eighth of a
    cycle (the phase the beat sweeps during one spacing window), and the swing
    is the largest minus the smallest average. A fit rather than phase bins
    keeps the simulator's edge noise of a short run out of the swing.
    """
    helper_edges = np.asarray(helper_edges, float)
    if free_frequency <= 0:
        raise MeasureError("free-running frequency must be positive")
    if not math.isfinite(drift):
        raise MeasureError("the drift must be finite")
    if helper_edges.size < 4 * harmonics + 4:
        raise MeasureError(f"{helper_edges.size} helper edges, too few for a fit of {harmonics} harmonics")
    if np.any(np.diff(helper_edges) <= 0):
        raise MeasureError("helper edges are not in time order")
    periods = np.diff(helper_edges)
    middles = helper_edges[:-1] + periods / 2
    phase = sampling_phase(middles, clock_edges)
    swept = np.abs(np.unwrap(2 * math.pi * phase) / (2 * math.pi) - phase[0])
    if swept[-1] < 1:
        raise MeasureError("the run holds less than one whole beat")
    beat = int(np.nonzero(swept >= 1)[0][0])
    mean = beat / (helper_edges[beat] - helper_edges[0])
    free_mean = free_frequency + drift * (0.5 * (helper_edges[beat] + helper_edges[0]) - at)

    pull = 1 / (periods * (free_frequency + drift * (middles - at))) - 1
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * phase), np.sin(2 * math.pi * n * phase)]
    fit, *_ = np.linalg.lstsq(np.array(columns).T, pull, rcond=None)
    grid = np.linspace(0, 1, 512, endpoint=False)
    curve = np.full_like(grid, fit[0])
    for n in range(1, harmonics + 1):
        shape = math.sin(math.pi * n * window) / (math.pi * n * window)
        curve += shape * (fit[2 * n - 1] * np.cos(2 * math.pi * n * grid)
                          + fit[2 * n] * np.sin(2 * math.pi * n * grid))
    return (mean / free_mean - 1) * 1e6, (curve.max() - curve.min()) * 1e6

"""Stage delay from one line edge, and the reach and overlap of the load bands."""

import numpy as np

from measure import MeasureError, crossings


def stage_delay(time, start, end, level, stages, order=1):
    """Delay from the first rising edge of start to the next rising edge of end, per stage."""
    if stages < 1:
        raise MeasureError("a line has at least one stage")
    first = crossings(time, start, level, "rise", order)
    if first.size == 0:
        raise MeasureError("the line input never rises")
    later = crossings(time, end, level, "rise", order)
    later = later[later > first[0]]
    if later.size == 0:
        raise MeasureError("the line output does not rise after its input")
    return float(later[0] - first[0]) / stages


def _checked(spans):
    spans = np.asarray(spans, float)
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] < 2:
        raise MeasureError("need a (fast, slow) delay pair for each of at least two bands")
    if not np.all(np.isfinite(spans)) or np.any(spans <= 0):
        raise MeasureError("band delays must be positive and finite")
    if np.any(spans[:, 1] <= spans[:, 0]):
        raise MeasureError("each band's slow end must be longer than its fast end")
    return spans


def band_overlap(spans):
    """Worst shared range of adjacent bands, as a percentage of the narrower band.

    spans holds (fast, slow) stage delays per band, in band order. A gap
    between two bands gives a negative figure.
    """
    spans = _checked(spans)
    shares = []
    for (fast_a, slow_a), (fast_b, slow_b) in zip(spans[:-1], spans[1:]):
        shared = min(slow_a, slow_b) - max(fast_a, fast_b)
        shares.append(100.0 * shared / min(slow_a - fast_a, slow_b - fast_b))
    return float(min(shares))


def reach(spans):
    """Shortest and longest stage delay over all bands."""
    spans = _checked(spans)
    return float(spans[:, 0].min()), float(spans[:, 1].max())


def operating_point(vctrl, delay, target):
    """Control voltage at which delay(vctrl) reaches target, and the slope there.

    The curve is interpolated linearly between its samples; the slope is that of
    the segment holding the target.
    """
    vctrl = np.asarray(vctrl, float)
    delay = np.asarray(delay, float)
    if vctrl.shape != delay.shape or vctrl.size < 2:
        raise MeasureError("need matching control and delay samples, two at least")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(delay))):
        raise MeasureError("control or delay samples are not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("control samples must rise")
    for index in range(vctrl.size - 1):
        low, high = sorted((delay[index], delay[index + 1]))
        if low <= target <= high and delay[index + 1] != delay[index]:
            slope = (delay[index + 1] - delay[index]) / (vctrl[index + 1] - vctrl[index])
            return float(vctrl[index] + (target - delay[index]) / slope), float(slope)
    raise MeasureError(f"the delay never reaches {target:g} over the control range")


def first_band(spans, target):
    """The fastest band whose (fast, slow) span holds target, as the start-up keeps it."""
    spans = _checked(spans)
    for band, (fast, slow) in enumerate(spans):
        if fast <= target <= slow:
            return band
    raise MeasureError(f"no band holds a stage delay of {target:g}")


def current_fit(vctrl, current, points):
    """Delay against vctrl as a + b/I(vctrl) through two (vctrl, delay) points.

    A starved stage's delay is a fixed part plus the charge it moves over its
    starving current. Returns the delay at every vctrl sample.
    """
    vctrl = np.asarray(vctrl, float)
    current = np.asarray(current, float)
    if vctrl.shape != current.shape or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("need rising control samples, each with its current")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasureError("starving currents must be positive and finite")
    (v1, d1), (v2, d2) = points
    i1, i2 = np.interp(v1, vctrl, current), np.interp(v2, vctrl, current)
    if i1 == i2:
        raise MeasureError("the two points draw the same current")
    b = (d1 - d2) / (1 / i1 - 1 / i2)
    return d1 - b / i1 + b / current


def scaled_vctrl(vctrl, fit, at, delay, target):
    """vctrl at which the fit, scaled to pass through a measured (at, delay), reaches target."""
    vctrl = np.asarray(vctrl, float)
    scaled = np.asarray(fit, float) * delay / np.interp(at, vctrl, fit)
    found, _ = operating_point(vctrl, scaled, target)
    return found


def at_target(runs, target, near):
    """Figures at a line delay of target, from (line delay, figures) runs.

    Two runs either side of target are interpolated, the nearest such pair. Without
    one, the run nearest to target is taken as it is if it lies within near.
    """
    if len(runs) < 1:
        raise MeasureError("no run to interpolate")
    below = [run for run in runs if run[0] <= target]
    above = [run for run in runs if run[0] > target]
    if below and above:
        low = max(below, key=lambda run: run[0])
        high = min(above, key=lambda run: run[0])
        weight = (target - low[0]) / (high[0] - low[0])
        return (1 - weight) * np.asarray(low[1], float) + weight * np.asarray(high[1], float)
    nearest = min(runs, key=lambda run: abs(run[0] - target))
    if abs(nearest[0] - target) > near:
        raise MeasureError(f"the nearest run is {(nearest[0] - target) * 1e12:+.2f} ps off the period")
    return np.asarray(nearest[1], float)


def tap_times(table, stages, level, edge):
    """Crossing times of ph0 and l1..l<stages> for one reference edge travelling down the line.

    edge is ph0's edge. The stages invert, so odd taps cross the other way. Each
    tap's crossing is the first after the previous tap's.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    other = "fall" if edge == "rise" else "rise"
    names = ["v(ph0)"] + [f"v(l{k})" for k in range(1, stages + 1)]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    times, last = [], -np.inf
    for k, name in enumerate(names):
        found = crossings(table["time"], table[name], level, edge if k % 2 == 0 else other)
        found = found[found > last]
        if found.size == 0:
            raise MeasureError(f"{name} does not follow the {edge} edge at ph0")
        last = found[0]
        times.append(last)
    return np.array(times)


def steady_taps(table, stages, level, edge, after):
    """tap_times for the first ph0 edge after a given time, in a clocked run."""
    if "time" not in table:
        raise MeasureError("waveform lacks its time column")
    keep = table["time"] >= after
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the waveform ends before {after * 1e12:.1f} ps")
    return tap_times({name: values[keep] for name, values in table.items()}, stages, level, edge)


def spacing_spread(times):
    """Largest distance of one tap spacing from their mean, from tap crossing times."""
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 3 or not np.all(np.isfinite(times)):
        raise MeasureError("need the crossing times of the line input and two taps or more")
    spacings = np.diff(times)
    if np.any(spacings <= 0):
        raise MeasureError("tap crossings are out of order")
    return float(np.abs(spacings - spacings.mean()).max())


def edge_delays(time, start, end, level, after, edge, order=1):
    """Delay of a stage on one output edge, once after each of the given times.

    For each time in after, the first crossing of end in the direction edge is
    taken, and the delay runs from the last crossing of start in the other
    direction before it, which must itself come after that time.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    outputs = crossings(time, end, level, edge, order)
    inputs = crossings(time, start, level, "fall" if edge == "rise" else "rise", order)
    found = []
    for moment in np.asarray(after, float):
        later = outputs[outputs > moment]
        if later.size == 0:
            raise MeasureError(f"no {edge} output edge after {moment * 1e12:.1f} ps")
        before = inputs[(inputs > moment) & (inputs < later[0])]
        if before.size == 0:
            raise MeasureError(f"no input edge ahead of the {edge} output edge at {later[0] * 1e12:.1f} ps")
        found.append(later[0] - before[-1])
    return np.array(found)


def far_taps(table, stages, level, edge, after):
    """ph0, line tap and far lane tap crossings for the first ph0 edge after a given time.

    Returns (ph0 time, line tap times, far tap times). The far taps carry true
    polarity, so each crosses in the direction of ph0's edge, after its own line tap.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    names = [f"v(tap{k}_4)" for k in range(1, stages + 1)]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    keep = table["time"] >= after
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the waveform ends before {after * 1e12:.1f} ps")
    part = {name: values[keep] for name, values in table.items()}
    line = tap_times(part, stages, level, edge)
    far = []
    for k, name in enumerate(names, start=1):
        found = crossings(part["time"], part[name], level, edge)
        found = found[found > line[k]]
        if found.size == 0:
            raise MeasureError(f"{name} does not follow l{k}")
        far.append(found[0])
    return float(line[0]), line[1:], np.array(far)


def far_spacings(ph0, line, far):
    """Far-tap spacings 1..N, spacing 1 taken from the previous cycle's last tap.

    In lock the last line tap sits one period after ph0, so the previous cycle's
    last far tap is the present one less the line's delay.
    """
    line = np.asarray(line, float)
    far = np.asarray(far, float)
    if line.shape != far.shape or line.ndim != 1 or line.size < 2:
        raise MeasureError("need matching line and far tap times, two taps or more")
    previous = far[-1] - (line[-1] - ph0)
    return np.diff(np.concatenate([[previous], far]))

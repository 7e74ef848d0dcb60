"""Loop gain, bandwidth and settling of the closed DLL from its own waveforms."""

import math

import numpy as np

from measure import MeasureError


def parabola_root(points, error=0.0):
    """(vctrl, slope) where the parabola through three (vctrl, D - T) points equals error.

    The root is the one nearest the middle point, and it must lie within one
    span of the points.
    """
    if len(points) != 3:
        raise MeasureError("the parabola needs three (vctrl, error) points")
    (v0, e0), (v1, e1), (v2, e2) = sorted(points)
    if not v0 < v1 < v2:
        raise MeasureError("the parabola needs three different control voltages")
    first = (e1 - e0) / (v1 - v0)
    second = ((e2 - e1) / (v2 - v1) - first) / (v2 - v0)

    def value(v):
        return e0 + first * (v - v0) + second * (v - v0) * (v - v1)

    def slope(v):
        return first + second * ((v - v0) + (v - v1))

    v = v1
    for _ in range(20):
        if slope(v) == 0:
            break
        v -= (value(v) - error) / slope(v)
    if not v0 - (v2 - v0) <= v <= v2 + (v2 - v0) or abs(value(v) - error) > 1e-15:
        raise MeasureError("the parabola through the points does not reach that error nearby")
    return v, slope(v)


def next_vctrl(points, target, nominal_gain, least, most):
    """Control voltage to try next in a search for the line error target.

    points are (vctrl, D - T) pairs already run. From one point the step is the
    error left over nominal_gain (s/V, positive when a higher vctrl shortens the
    line), held between least and most volts. From two it is the secant's root,
    held within most of the nearer point. From three or more it is the root of
    the parabola through the three nearest the target.
    """
    if not points or nominal_gain <= 0 or not 0 < least <= most:
        raise MeasureError("need a point, a positive gain and 0 < least <= most")
    if len(points) >= 3:
        nearest = sorted(points, key=lambda point: abs(point[1] - target))[:3]
        return parabola_root(nearest, target)[0]
    if len(points) == 1:
        (v, e), = points
        step = (e - target) / nominal_gain
        return v + math.copysign(min(max(abs(step), least), most), step)
    (v0, e0), (v1, e1) = sorted(points, key=lambda point: abs(point[1] - target))
    if v0 == v1 or e0 == e1:
        raise MeasureError("the secant needs two different points")
    step = (target - e0) * (v1 - v0) / (e1 - e0)
    return v0 + math.copysign(min(abs(step), most), step)


def line_gain(points, error=0.0):
    """Line gain in s/V where the line error (D - T) equals error.

    The gain is positive when a higher vctrl shortens the line.
    """
    _, slope = parabola_root(points, error)
    gain = -slope
    if not math.isfinite(gain) or gain <= 0:
        raise MeasureError(f"line gain {gain * 1e12:.1f} ps/V has the wrong sign")
    return gain


def pump_steps(time, vctrl, references, period):
    """Change of vctrl across each reference edge, from half a period before to half after.

    The pump pulses sit within a few tens of ps of the edges, so the samples fall
    where the pump is idle.
    """
    time = np.asarray(time, float)
    vctrl = np.asarray(vctrl, float)
    references = np.asarray(references, float)
    if time.shape != vctrl.shape or time.size < 2 or not np.all(np.isfinite(vctrl)):
        raise MeasureError("time and vctrl must be equal, finite arrays")
    before = references - period / 2
    after = references + period / 2
    if references.size == 0 or before.min() < time[0] or after.max() > time[-1]:
        raise MeasureError("a reference edge lies too close to the ends of the waveform")
    return np.interp(after, time, vctrl) - np.interp(before, time, vctrl)


def fitted_slope(errors, steps, least_spread=2e-12):
    """vctrl step per second of phase error (V/s), fitted with an offset, of either sign."""
    errors = np.asarray(errors, float)
    steps = np.asarray(steps, float)
    if errors.shape != steps.shape or errors.size < 4:
        raise MeasureError("at least four cycles are needed to fit the pump slope")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(steps))):
        raise MeasureError("an error or a step is not finite")
    if np.ptp(errors) < least_spread:
        raise MeasureError(f"errors span {np.ptp(errors) * 1e12:.2f} ps, too little to fit a slope")
    slope, _ = np.polyfit(errors, steps, 1)
    return float(slope)


def pump_slope(errors, steps, least_spread=2e-12):
    """vctrl step per second of phase error (V/s); a pump that works against the error is an error."""
    slope = fitted_slope(errors, steps, least_spread)
    if slope <= 0:
        raise MeasureError("vctrl moves against the phase error")
    return slope


def gain_per_cycle(slope, gain):
    """Fraction of the phase error taken out in one cycle."""
    value = slope * gain
    if not math.isfinite(value) or value <= 0:
        raise MeasureError("loop gain is not positive")
    return value


def bandwidth(gain, frequency):
    """First-order closed-loop bandwidth in Hz for a gain per cycle below 1."""
    if not 0 < gain < 1:
        raise MeasureError(f"gain per cycle {gain:.3f} is outside (0, 1)")
    return -math.log(1 - gain) * frequency / (2 * math.pi)


def settled_from(errors, limit, hold):
    """Index from which every error stays within ±limit to the end, or None.

    None also when fewer than hold cycles are left from that index.
    """
    errors = np.asarray(errors, float)
    if hold < 1 or limit <= 0:
        raise MeasureError("hold and limit must be positive")
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no finite errors to judge")
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    return start if errors.size - start >= hold else None


def steady(errors, initial, hold, window, tolerance):
    """True once more cycles would change none of the loop's figures.

    errors are the phase errors after enable. The loop must have settled to a
    quarter of the initial error with hold cycles to spare, the last hold errors
    must lie within ±window, and the means of the two halves of the last hold
    must differ by no more than tolerance, so the static error no longer drifts.
    """
    errors = np.asarray(errors, float)
    if hold < 2 or tolerance <= 0 or window <= 0:
        raise MeasureError("hold must be at least two cycles, window and tolerance positive")
    if errors.size < hold:
        return False
    if settled_from(errors, abs(initial) / 4, hold) is None:
        return False
    last = errors[-hold:]
    if np.any(np.abs(last) > window):
        return False
    half = hold // 2
    return bool(abs(np.mean(last[-half:]) - np.mean(last[:half])) <= tolerance)


def preset_miss(initial, target):
    """How far the preset error lies from its target, as a share of the target."""
    if target == 0:
        raise MeasureError("the preset target must not be zero")
    return abs(initial - target) / abs(target)


def band_gains(vctrl, delays, icp, c_ctrl, stages, periods, window):
    """Gain per cycle at every segment of every band's walk that the loop can lock on.

    vctrl holds the walk's control voltages, delays maps a band to its stage delay
    at each of them, and icp is the pump current at each. A segment counts when
    its mean line delay lies within periods (shortest, longest) and its midpoint
    within window (low, high). Returns (band, vctrl, line gain, gain per cycle)
    for each, the line gain taken as the segment's secant.
    """
    vctrl = np.asarray(vctrl, float)
    icp = np.asarray(icp, float)
    if vctrl.size < 2 or icp.shape != vctrl.shape or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("need rising control voltages with a pump current at each")
    if c_ctrl <= 0 or stages < 1 or not periods[0] < periods[1] or not window[0] < window[1]:
        raise MeasureError("C_ctrl, stages, periods and window must be positive and ordered")
    if not np.all(np.isfinite(icp)) or np.any(icp <= 0):
        raise MeasureError("the pump current must be positive everywhere")
    found = []
    for band, delay in sorted(delays.items()):
        delay = np.asarray(delay, float)
        if delay.shape != vctrl.shape or not np.all(np.isfinite(delay)):
            raise MeasureError(f"band {band}: one finite delay for each control voltage")
        middle = 0.5 * (vctrl[1:] + vctrl[:-1])
        line = stages * 0.5 * (delay[1:] + delay[:-1])
        gain = -stages * np.diff(delay) / np.diff(vctrl)
        current = 0.5 * (icp[1:] + icp[:-1])
        for v, d, k, i in zip(middle, line, gain, current):
            if periods[0] <= d <= periods[1] and window[0] <= v <= window[1]:
                found.append((band, float(v), float(k), float(i * k / c_ctrl)))
    if not found:
        raise MeasureError("no band reaches a lock point inside the window")
    return found

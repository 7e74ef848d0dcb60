"""Edge times, spacing, lock decision and static error from ngspice waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform rows")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(time, value, level, edge="rise", order=1):
    """Times at which value crosses level.

    order 1 interpolates linearly between the two samples either side. order 3
    solves the cubic through the two samples either side of those, which holds
    a crossing to a few fs on a 3 ps step where the straight line is off by 0.1 ps.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal, non-trivial arrays")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite value")
    if order not in (1, 3):
        raise MeasureError(f"order must be 1 or 3, not {order!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if order == 1 or time.size < 4:
        return linear
    return _cubic_roots(time, value - level, np.clip(index - 1, 0, time.size - 4), index, linear)


def _cubic_roots(time, offset, first, index, start):
    """Root of the cubic through samples first..first+3 that lies between samples index and index+1.

    Bisection from both ends of the sample pair, because the cubic passes through
    both samples and so changes sign between them. Times are taken relative to
    sample index to keep the Lagrange products well scaled.
    """
    if index.size == 0:
        return start
    window = first[:, None] + np.arange(4)
    nodes = time[window] - time[index][:, None]
    values = offset[window]

    def cubic(t):
        total = np.zeros_like(t)
        for j in range(4):
            term = values[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (t - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
            total += term
        return total

    low = np.zeros(index.size)
    high = time[index + 1] - time[index]
    sign_low = np.sign(offset[index])
    for _ in range(60):
        middle = 0.5 * (low + high)
        same = np.sign(cubic(middle)) == sign_low
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    return time[index] + 0.5 * (low + high)


def phase_errors(reference, feedback, period):
    """Feedback edge minus the nearest reference edge, for each feedback edge.

    Positive means the feedback is late. Edges before the first reference
    edge are dropped.
    """
    reference = np.asarray(reference, float)
    feedback = np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    if period <= 0:
        raise MeasureError("period must be positive")
    feedback = feedback[feedback >= reference[0] - period / 2]
    if feedback.size == 0:
        raise MeasureError("no feedback edge after the first reference edge")
    nearest = np.abs(feedback[:, None] - reference[None, :]).argmin(axis=1)
    return feedback - reference[nearest]


def spacing(early, late, period):
    """Mean delay from each early edge to the next late edge, within one period."""
    early = np.asarray(early, float)
    late = np.asarray(late, float)
    if early.size == 0 or late.size == 0:
        raise MeasureError("no edges to compare")
    gaps = []
    for t in early:
        following = late[late > t]
        if following.size and following[0] - t < period:
            gaps.append(following[0] - t)
    if not gaps:
        raise MeasureError("no late edge follows an early edge within one period")
    return float(np.mean(gaps))


def lock_decision(errors, window, hold):
    """1 when each of the last `hold` errors lies within ±window, else 0."""
    errors = np.asarray(errors, float)
    if hold < 1:
        raise MeasureError("hold must be at least one cycle")
    if errors.size < hold:
        raise MeasureError(f"{errors.size} cycles measured, {hold} needed to judge lock")
    return int(np.all(np.abs(errors[-hold:]) <= window))


def static_error(errors, last):
    """Mean of the last `last` phase errors (signed)."""
    errors = np.asarray(errors, float)
    if last < 1 or errors.size < last:
        raise MeasureError(f"{errors.size} cycles measured, {last} needed for the static error")
    return float(np.mean(errors[-last:]))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.abs(values).argmax()])

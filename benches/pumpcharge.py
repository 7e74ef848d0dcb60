"""Charge that the pump delivers each reference cycle, from the current of the source holding vctrl."""

import numpy as np

from measure import MeasureError


def charge_per_cycle(time, current, start, stop, period):
    """Mean charge a cycle over [start, stop], which must span a whole number of periods.

    current is the current into the holding source's positive terminal, which is
    the current the pump pushes into vctrl.
    """
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal, non-trivial arrays")
    if not np.all(np.isfinite(current)):
        raise MeasureError("current holds a non-finite value")
    if period <= 0 or stop <= start:
        raise MeasureError("the window and the period must be positive")
    cycles = (stop - start) / period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.3f} periods, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    inside = (time > start) & (time < stop)
    edges_t = np.r_[start, time[inside], stop]
    edges_i = np.r_[np.interp(start, time, current), current[inside], np.interp(stop, time, current)]
    return float(np.trapezoid(edges_i, edges_t) / round(cycles))

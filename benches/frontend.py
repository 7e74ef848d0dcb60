"""Counter codes, beat periods and mean frequency from front-end waveforms."""

import numpy as np

from measure import MeasureError


def counter_code(table, time, level, bits=12):
    """Counter value at `time`, from columns v(q0) .. v(q<bits-1>) of a wrdata table."""
    scale = table.get("time")
    if scale is None or not scale[0] <= time <= scale[-1]:
        raise MeasureError(f"no waveform at {time:.4g} s")
    value = 0
    for i in range(bits):
        column = table.get(f"v(q{i})")
        if column is None:
            raise MeasureError(f"counter bit q{i} is not in the waveform")
        value |= int(np.interp(time, scale, column) > level) << i
    return value


def beat_cycles(rises, falls, period):
    """Last whole beat in reference cycles, from two rises, or from two falls when
    the run holds only one rise."""
    if period <= 0:
        raise MeasureError("period must be positive")
    for edges in (np.asarray(rises, float), np.asarray(falls, float)):
        if edges.size >= 2:
            gap = edges[-1] - edges[-2]
            if gap <= 0:
                raise MeasureError("beat edges are not in time order")
            return gap / period
    raise MeasureError("fewer than two beat edges of one kind")


def mean_frequency(edges, start, stop, least=20):
    """Mean frequency of the rising edges between start and stop."""
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"{edges.size} edges in the window, {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])

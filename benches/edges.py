"""Line delay from edge order, and logic levels read at given instants."""

import numpy as np


class EdgeError(ValueError):
    pass


def launch_delays(reference, feedback):
    """Delay from each reference edge to the feedback edge it launched.

    The line must start idle, so the k-th feedback edge after the first
    reference edge comes from the k-th reference edge. Unlike a phase error,
    the result is not folded into one period.
    """
    reference = np.asarray(reference, float)
    feedback = np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise EdgeError("no edges to pair")
    feedback = feedback[feedback > reference[0]]
    count = min(reference.size, feedback.size)
    if count == 0:
        raise EdgeError("no feedback edge after the first reference edge")
    return feedback[:count] - reference[:count]


def levels_at(time, value, instants):
    """Value at each instant, linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    instants = np.asarray(instants, float)
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal, non-trivial arrays")
    if not np.all(np.isfinite(value)):
        raise EdgeError("waveform holds a non-finite value")
    if instants.size == 0:
        raise EdgeError("no instants to sample at")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EdgeError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def held_high(time, value, instants, level):
    """1 when the signal is above level at every instant, else 0."""
    return int(np.all(levels_at(time, value, instants) > level))

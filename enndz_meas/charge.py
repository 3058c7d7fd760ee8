"""Edges, centred cycle windows and charge per window."""

import numpy as np


class MeasureError(Exception):
    pass


def rising_edges(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    above = signal >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def cumulative_charge(time, current):
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def charge_between(time, current, start, stop):
    """Integral of current from start to stop (trapezoids, ends interpolated)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    total = cumulative_charge(time, current)
    return np.interp(stop, time, total) - np.interp(start, time, total)


def window_charges(time, current, centres, period):
    """Net charge in each window from half a period before to half a period after a centre."""
    total = cumulative_charge(time, current)
    starts = np.asarray(centres) - period / 2
    stops = np.asarray(centres) + period / 2
    if len(starts) == 0:
        raise MeasureError("no windows")
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise MeasureError("a window runs outside the simulated time")
    return np.interp(stops, time, total) - np.interp(starts, time, total)


def window_mean(time, signal, start, stop):
    if stop <= start:
        raise MeasureError("empty averaging window")
    return charge_between(time, signal, start, stop) / (stop - start)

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


def check_span(start, stop, what="window"):
    """A window must end after it starts, and one whose ends fall on a repeated time point has no width."""
    if stop == start:
        raise MeasureError(f"{what} at {start * 1e9:.6g} ns has no width")
    if stop < start:
        raise MeasureError(f"{what} from {start * 1e9:.6g} to {stop * 1e9:.6g} ns ends before it starts")


def charge_between(time, current, start, stop):
    """Integral of current from start to stop (trapezoids, ends interpolated)."""
    check_span(start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    total = cumulative_charge(time, current)
    return np.interp(stop, time, total) - np.interp(start, time, total)


def scheduled_edges(edges, name, first, count, period):
    """The first count edges of a clock, which must start at the schedule's first edge and hold them all."""
    if not len(edges):
        raise MeasureError(f"{name} has no edges")
    lag = edges[0] - first
    if lag > period / 2:
        raise MeasureError(f"first {name} edge at {edges[0] * 1e9:.4g} ns where the schedule has it at "
                           f"{first * 1e9:.4g} ns, so the run starts late or misses edges")
    if lag < -period / 2:
        raise MeasureError(f"{name} edge at {edges[0] * 1e9:.4g} ns, ahead of the schedule's first at "
                           f"{first * 1e9:.4g} ns")
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} {name} edges where the schedule expects {count} from "
                           f"{first * 1e9:.4g} ns, so the run ends early or misses edges")
    return edges[:count]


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
    check_span(start, stop, "averaging window")
    return charge_between(time, signal, start, stop) / (stop - start)

"""Figures of the benches, from the vectors of one run."""

import numpy as np

from . import schedule as s
from .charge import MeasureError, charge_between, rising_edges, scheduled_edges, window_charges, window_mean


def threshold(signal):
    return 0.5 * (np.max(signal) + np.min(signal))


def clock_edges(time, signal, name, period=None, tolerance=0.02):
    """Rising edges of a clock, which must swing like logic and tick at a steady period."""
    swing = float(np.max(signal) - np.min(signal))
    if swing < s.MIN_CLOCK_SWING:
        raise MeasureError(f"{name} swing {swing:.3g} V, a logic clock swings at least {s.MIN_CLOCK_SWING} V")
    edges = rising_edges(time, signal, threshold(signal))
    if len(edges) < 2:
        raise MeasureError(f"{name} has {len(edges)} rising edges")
    spacing = np.diff(edges)
    expected = period if period is not None else float(np.median(spacing))
    odd = np.nonzero(np.abs(spacing - expected) > tolerance * expected)[0]
    if len(odd):
        raise MeasureError(f"{name} edge at {edges[odd[0] + 1] * 1e9:.4g} ns is {spacing[odd[0]] * 1e12:.4g} ps "
                           f"after the one before, not {expected * 1e12:.4g} ps")
    return edges


def ref_centres(time, ref, count, period=s.PERIOD, first=s.FIRST_REF):
    return scheduled_edges(clock_edges(time, ref, "REF", period), "REF", first, count, period)


def phase_charges(time, ref, current, phases):
    """Charge of the last window of each held phase, keyed by phase."""
    centres = ref_centres(time, ref, len(phases))
    charges = window_charges(time, current, centres, s.PERIOD)
    return {phase: charges[index] for phase, index in s.held_windows(phases).items()}


def mean_gains(charges):
    """Q(0) and the mean gain (Q(phi) - Q(0)) / phi over 50 to 200 ps of each sign."""
    if 0 not in charges:
        raise MeasureError("no zero-phase window")
    zero = charges[0]
    large = [50e-12, 100e-12, 150e-12, 200e-12]
    missing = [phase for phase in large + [-phase for phase in large] if phase not in charges]
    if missing:
        raise MeasureError(f"no window at {missing[0] * 1e12:g} ps")
    up_mean = np.mean([(charges[phase] - zero) / phase for phase in large])
    dn_mean = np.mean([(charges[-phase] - zero) / -phase for phase in large])
    if up_mean <= 0 or dn_mean <= 0:
        raise MeasureError(f"pump gain has the wrong sign (up {up_mean:.3g}, dn {dn_mean:.3g} A)")
    return zero, float(up_mean), float(dn_mean)


def gain_figures(charges):
    """Dead-zone ratios and static phase offset from charge per phase."""
    zero, up_mean, dn_mean = mean_gains(charges)

    def gain(phase):
        if phase not in charges:
            raise MeasureError(f"no window at {phase * 1e12:g} ps")
        return (charges[phase] - zero) / phase

    figures = {
        "ratio_up": gain(10e-12) / up_mean,
        "ratio_dn": gain(-10e-12) / dn_mean,
        "gain_up_ua": up_mean * 1e6,
        "gain_dn_ua": dn_mean * 1e6,
        "q0_fc": zero * 1e15,
        "spo_ps": -zero / (0.5 * (up_mean + dn_mean)) * 1e12,
    }
    if 2e-12 in charges and -2e-12 in charges:
        figures["ratio_2ps_up"] = gain(2e-12) / up_mean
        figures["ratio_2ps_dn"] = gain(-2e-12) / dn_mean
    return figures


def kpd(charges):
    return (charges[100e-12] - charges[-100e-12]) / 200e-12


def loop_figures(time, ref, current):
    return {"kpd_ua": kpd(phase_charges(time, ref, current, s.LOOP_PHASES)) * 1e6}


def core_figures(time, ref, current):
    charges = phase_charges(time, ref, current, s.CORE_PHASES)
    return {"kpd_ua": kpd(charges) * 1e6, "q0_fc": charges[0] * 1e15}


def quiet_mask(time, centres, guard):
    """True where no REF edge is within guard, so no pulse is under way."""
    mask = np.ones_like(time, dtype=bool)
    for centre in centres:
        mask &= np.abs(time - centre) > guard
    return mask


def deadzone_figures(time, ref, current, dummy, cpout):
    charges = phase_charges(time, ref, current, s.DEADZONE_PHASES)
    figures = gain_figures(charges)
    figures["kpd_ua"] = kpd(charges) * 1e6
    centres = ref_centres(time, ref, len(s.DEADZONE_PHASES))
    start, stop = centres[0] - s.PERIOD / 2, centres[-1] + s.PERIOD / 2
    span = (time >= start) & (time <= stop)
    mask = quiet_mask(time, centres, 2e-9) & span
    if not mask.any():
        raise MeasureError("no time between pulses")
    error = dummy - cpout
    figures["dummy_error_mv"] = _masked_mean(time, error, mask) * 1e3
    return figures


def crossing(time, signal, level, start, stop, rising):
    """First time in [start, stop] at which signal crosses level in the given direction."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no points from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    t, v = time[inside], signal[inside]
    above = v >= level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                           f"from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    k = found[0]
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def pulse_times(time, gate, start, stop):
    """Rise and fall of the one pulse of a switch gate (high is on) at its own mid-swing."""
    inside = (time >= start) & (time <= stop)
    level = threshold(gate[inside])
    rise = crossing(time, gate, level, start, stop, True)
    return rise, crossing(time, gate, level, rise, stop, False)


def edge_times(time, gate, start, stop):
    """10 to 90 percent rise and fall times of the one pulse in a window."""
    inside = (time >= start) & (time <= stop)
    low, high = float(np.min(gate[inside])), float(np.max(gate[inside]))
    if high - low < 0.3:
        raise MeasureError(f"switch gate swings only {high - low:.3g} V")
    lower, upper = low + 0.1 * (high - low), low + 0.9 * (high - low)
    first = crossing(time, gate, lower, start, stop, True)
    rise = crossing(time, gate, upper, first, stop, True) - first
    top = crossing(time, gate, upper, first + rise, stop, False)
    fall = crossing(time, gate, lower, top, stop, False) - top
    return rise, fall


def gate_pulses(time, gates, start, stop):
    """(rise, fall) of the UP and DN pulses in a window, timed on UPB (low while on) and DN (high while on)."""
    return pulse_times(time, -gates["upb"], start, stop), pulse_times(time, gates["dn"], start, stop)


def overlap_time(time, gates, start, stop):
    """Time that UP and DN are both on in a window, from the later rise to the earlier fall."""
    (up_rise, up_fall), (dn_rise, dn_fall) = gate_pulses(time, gates, start, stop)
    return min(up_fall, dn_fall) - max(up_rise, dn_rise)


def switch_figures(time, ref, current, gates, pswitch, nswitch, charges_figures):
    """Budgets at the switches: gate edges, switch-node excursion, skew, overlap, pulse-end shift.

    gates holds the four switch-gate voltages, keyed up, upb, dn and dnb. The pulses are timed on the
    gates of the output switches, UPB (low while on) and DN (high while on).
    """
    on = {"up": -gates["upb"], "dn": gates["dn"]}
    centres = ref_centres(time, ref, len(s.DEADZONE_PHASES))
    windows = s.held_windows(s.DEADZONE_PHASES)

    def span(phase):
        centre = centres[windows[phase]]
        return centre - s.PERIOD / 2, centre + s.PERIOD / 2

    start, stop = span(0)
    inside = (time >= start) & (time <= stop)
    (up_rise, up_fall), (dn_rise, dn_fall) = gate_pulses(time, gates, start, stop)
    edges = {}
    for name in ("up", "dn"):
        edges[name] = edge_times(time, gates[name], start, stop)
    for name in ("upb", "dnb"):
        edges[name] = edge_times(time, -gates[name], start, stop)
    ends = []
    for phase in s.DEADZONE_POINTS:
        if 2e-12 <= abs(phase) <= 200e-12:
            first, last = span(phase)
            ends.append(pulse_times(time, on["up"], first, last)[1] - pulse_times(time, on["dn"], first, last)[1])
    up_gain, dn_gain = charges_figures["gain_up_ua"], charges_figures["gain_dn_ua"]
    # current 100 ps after a lone edge, against the gain of its sign
    settle = {}
    for name, phase, gain, sign in (("up", 200e-12, up_gain, 1), ("dn", -200e-12, dn_gain, -1)):
        rise = pulse_times(time, on[name], *span(phase))[0]
        settle[name] = (sign * float(np.interp(rise + 100e-12, time, current)) * 1e6 / gain - 1) * 100
    return {
        "settle_up_pct": settle["up"],
        "settle_dn_pct": settle["dn"],
        "pswitch_pp_mv": float(np.ptp(pswitch[inside])) * 1e3,
        "nswitch_pp_mv": float(np.ptp(nswitch[inside])) * 1e3,
        "gate_edge_ps": max(max(pair) for pair in edges.values()) * 1e12,
        "up_edge_ps": max(edges["up"] + edges["upb"]) * 1e12,
        "dn_edge_ps": max(edges["dn"] + edges["dnb"]) * 1e12,
        "skew_ps": (up_rise - dn_rise) * 1e12,
        "on_difference_ps": ((up_fall - up_rise) - (dn_fall - dn_rise)) * 1e12,
        "overlap_ps": (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12,
        "end_shift_ps": (max(ends) - min(ends)) * 1e12,
        "gain_balance_pct": (up_gain - dn_gain) / (0.5 * (up_gain + dn_gain)) * 100,
    }


def _masked_mean(time, signal, mask):
    weights = np.zeros_like(time)
    step = np.diff(time)
    inside = mask[1:] & mask[:-1]
    weights[1:] += np.where(inside, step / 2, 0)
    weights[:-1] += np.where(inside, step / 2, 0)
    if weights.sum() <= 0:
        raise MeasureError("empty averaging mask")
    return float(np.sum(weights * signal) / weights.sum())


RECOVERY_LIMIT = 3e-3


def first_return(time, error, start, limit=RECOVERY_LIMIT):
    """Time from start until the error is first back within limit, or None if it never is."""
    back = np.nonzero((time >= start) & (np.abs(error) <= limit))[0]
    return float(time[back[0]] - start) if len(back) else None


def recovery_time(time, error, start, limit=RECOVERY_LIMIT, stay=True):
    """Time from start until the error is back within limit, and with stay, remains there."""
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"recovery from {start * 1e9:.4g} ns, outside the run")
    if not stay:
        back = first_return(time, error, start, limit)
        if back is None:
            raise MeasureError("the dummy node never comes back within the limit")
        return back
    outside = (time >= start) & (np.abs(error) > limit)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last >= len(time) - 1:
        raise MeasureError("the dummy node has not recovered by the end of the run")
    return float(time[last + 1] - start)


def frequency_figures(time, ref, fb, current, dummy, cpout, cycles=s.FREQUENCY_CYCLES, first=s.FIRST_REF):
    """Cycles whose net charge has the sign of the frequency error."""
    centres = ref_centres(time, ref, cycles, first=first)
    fb_edges = clock_edges(time, fb, "FB")
    if len(fb_edges) < 3:
        raise MeasureError("too few FB edges")
    ref_period = np.mean(np.diff(centres))
    fb_period = np.mean(np.diff(fb_edges))
    if abs(fb_period - ref_period) < 1e-4 * ref_period:
        raise MeasureError("REF and FB have the same frequency")
    expected = 1.0 if fb_period > ref_period else -1.0
    charges = window_charges(time, current, centres, ref_period)
    correct = int(np.sum(np.sign(charges) == expected))
    # lag of the nearest FB edge to each REF edge; the pfd slips where it changes sign by a small step,
    # while a step of half a period is only the pairing moving to the next FB edge
    nearest = np.clip(np.searchsorted(fb_edges, centres), 1, len(fb_edges) - 1)
    before, after = fb_edges[nearest - 1] - centres, fb_edges[nearest] - centres
    lags = np.where(np.abs(before) < np.abs(after), before, after)
    steps = np.diff(lags)
    slips = np.nonzero((np.sign(lags[1:]) != np.sign(lags[:-1])) & (np.abs(steps) < ref_period / 2))[0] + 1
    figures = {
        "correct_cycles": correct,
        "start_phase_ps": (fb_edges[0] - centres[0]) * 1e12,
        "fb_period_ns": fb_period * 1e9,
        "worst_charge_fc": float(np.min(charges * expected)) * 1e15,
    }
    error = dummy - cpout
    peak = int(np.argmax(np.abs(error)))
    figures["dummy_peak_mv"] = float(abs(error[peak])) * 1e3
    # a peak in the last long pulses of a run may leave no gap to return in, and then the error at the
    # end of the run is printed in place of the recovery time
    back = first_return(time, error, time[peak])
    figures["dummy_recovered"] = int(back is not None)
    if back is not None:
        figures["dummy_recovery_ns"] = back * 1e9
    else:
        figures["dummy_end_error_mv"] = float(abs(error[-1])) * 1e3
    if len(slips):
        after = min(slips[0] + 1, cycles - 1)
        figures["slip_cycle"] = int(slips[0])
        figures["charge_after_slip_fc"] = charges[after] * 1e15
    else:
        figures["slip_cycle"] = -1
    return figures


def ripple_figures(time, ref, vctrl, supply_current, vdd, cycles=s.RIPPLE_CYCLES, measured=s.RIPPLE_MEASURED):
    """In-cycle peak-to-peak on the filter node and supply power over the last cycles.

    Each window's straight line from its first to its last value is removed first, because the slow
    settling of the filter is drift and not ripple.
    """
    centres = ref_centres(time, ref, cycles)
    worst = 0.0
    for centre in centres[-measured:]:
        start, stop = centre - s.PERIOD / 2, centre + s.PERIOD / 2
        if stop > time[-1]:
            raise MeasureError(f"ripple window to {stop * 1e9:.4g} ns is outside the run")
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise MeasureError("too few points in a ripple window")
        t, v = time[inside], vctrl[inside]
        line = v[0] + (v[-1] - v[0]) * (t - t[0]) / (t[-1] - t[0])
        worst = max(worst, float(np.max(v - line) - np.min(v - line)))
    start = centres[-measured] - s.PERIOD / 2
    stop = centres[-1] + s.PERIOD / 2
    power = window_mean(time, supply_current, start, stop) * vdd
    return {"vpp_mv": worst * 1e3, "power_uw": power * 1e6}


TESTMODE_STATES = {(0, 0, 0, 1): "loop_up", (0, 1, 1, 0): "loop_dn", (1, 0, 0, 1): "pad_up", (1, 1, 1, 0): "pad_dn"}
TESTMODE_ORDER = ["loop_up", "loop_dn", "pad_up", "pad_dn"]
TESTMODE_PINS = ("test", "fb_sel", "hold_up", "hold_dn")


def pin_state(test, fb_sel, hold_up, hold_dn):
    if hold_up and hold_dn:
        return "held"
    bits = (test, fb_sel, hold_up, hold_dn)
    if not any(bits):
        return "idle"
    return TESTMODE_STATES.get(bits, f"test {test} fb_sel {fb_sel} hold_up {hold_up} hold_dn {hold_dn}")


def pin_runs(time, pins):
    """Runs of one state of the test pins as (state, start, stop), runs shorter than the glitch limit merged."""
    levels = []
    for name in TESTMODE_PINS:
        signal = pins[name]
        swing = float(np.max(signal) - np.min(signal))
        if swing < s.MIN_CLOCK_SWING:
            raise MeasureError(f"{name.upper()} swing {swing:.3g} V, a test pin swings at least {s.MIN_CLOCK_SWING} V")
        levels.append((signal > threshold(signal)).astype(int))
    levels = np.array(levels).T
    changes = np.nonzero(np.any(levels[1:] != levels[:-1], axis=1))[0] + 1
    bounds = np.concatenate(([0], changes, [len(time) - 1]))
    runs = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        state = pin_state(*(int(bit) for bit in levels[first]))
        start, stop = float(time[first]), float(time[last])
        if stop - start < s.TESTMODE_GLITCH:
            continue
        if runs and runs[-1][0] == state:
            runs[-1] = (state, runs[-1][1], stop)
        else:
            runs.append((state, start, stop))
    return runs


def mode_lines_low(time, pins, start, stop):
    inside = (time >= start) & (time <= stop)
    return not any(np.any(pins[name][inside] > threshold(pins[name])) for name in ("test", "fb_sel"))


def testmode_segments(time, pins):
    """Forced segments found on the test pins as (name, start, stop), and the leave of the last test.

    The pins must show the reset, then loop UP, loop DN, pad UP and pad DN in that order, each entered and
    left with both holds asserted.
    """
    runs = pin_runs(time, pins)
    expected = ["held", "idle"] + [state for name in TESTMODE_ORDER for state in ("held", name, "held", "idle")]
    found = [run[0] for run in runs]
    if found != expected:
        raise MeasureError(f"test pins give {', '.join(found)}; expected {', '.join(expected)}")
    segments = []
    for index in range(2, len(runs), 4):
        enter, forced, leave = runs[index:index + 3]
        name, start, stop = forced
        if stop - start < s.TESTMODE_AVERAGE + s.PERIOD:
            raise MeasureError(f"{name} lasts {(stop - start) * 1e9:.4g} ns, too short to average over")
        wanted = {"test": name.startswith("pad"), "fb_sel": name.endswith("dn")}
        settled = (time >= enter[2] - s.PERIOD / 2) & (time <= enter[2])
        for pin, high in wanted.items():
            if np.any((pins[pin][settled] > threshold(pins[pin])) != high):
                raise MeasureError(f"{pin.upper()} is not settled before {name} starts")
        if not mode_lines_low(time, pins, leave[2] - s.PERIOD / 2, leave[2]):
            raise MeasureError(f"TEST or FB_SEL still high when the holds are released after {name}")
        segments.append((name, start, stop))
    lengths = [stop - start for _, start, stop in segments]
    if max(lengths) - min(lengths) > s.TESTMODE_GLITCH:
        raise MeasureError("forced segments of unequal length: "
                           + ", ".join(f"{length * 1e9:.4g}" for length in lengths) + " ns")
    held = runs[-2]
    leave = (held[1] - s.PERIOD / 2, held[2] + s.TESTMODE_LEAVE)
    return segments, leave


def testmode_figures(time, loop_current, pad_current, pins, dummy=None, cpout=None):
    """Pad current against in-loop current, forced UP and forced DN."""
    segments, (leave_start, leave_stop) = testmode_segments(time, pins)
    means = {}
    for name, _, stop in segments:
        current = pad_current if name.startswith("pad") else loop_current
        end = stop - s.PERIOD / 2
        means[name] = window_mean(time, current, end - s.TESTMODE_AVERAGE, end)
    errors = {}
    for side in ("up", "dn"):
        loop = means[f"loop_{side}"]
        if abs(loop) < 1e-6:
            raise MeasureError(f"forced {side} gives no in-loop current")
        errors[side] = (means[f"pad_{side}"] - loop) / loop * 100
    worst = max(errors.values(), key=abs)
    exit_charge = charge_between(time, loop_current, leave_start, leave_stop)
    figures = {
        "error_pct": worst,
        "error_up_pct": errors["up"],
        "error_dn_pct": errors["dn"],
        "loop_up_ua": means["loop_up"] * 1e6,
        "loop_dn_ua": means["loop_dn"] * 1e6,
        "exit_charge_fc": exit_charge * 1e15,
        "vctrl_step_mv": exit_charge / 10e-12 * 1e3,
    }
    if dummy is not None:
        error = dummy - cpout
        figures["dummy_peak_mv"] = float(np.max(np.abs(error))) * 1e3
        figures["dummy_recovery_ns"] = recovery_time(time, error, leave_start) * 1e9
    return figures


def mismatch_curves(time, output, current, windows, levels):
    """UP and DN currents of the forced states at the given output levels, both positive."""
    traces = {}
    for side, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise MeasureError(f"too few points on the {side} ramp")
        v, i = output[inside], current[inside]
        order = np.argsort(v)
        if v[order][0] > levels[0] or v[order][-1] < levels[-1]:
            raise MeasureError(f"the {side} ramp does not span the output range")
        traces[side] = np.interp(levels, v[order], i[order])
    up, dn = traces["up"], -traces["dn"]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a forced state gives current of the wrong sign")
    return up, dn


def mismatch_figures(time, output, current, windows, points=57):
    """Worst |Iup - Idn| over their mean along the output ramp, in percent."""
    levels = np.linspace(s.MISMATCH_LOW + 0.002, s.MISMATCH_HIGH - 0.002, points)
    up, dn = mismatch_curves(time, output, current, windows, levels)
    error = np.abs(up - dn) / (0.5 * (up + dn)) * 100
    worst = int(np.argmax(error))
    return {"worst_pct": float(error[worst]), "worst_at_v": float(levels[worst]),
            "iup_ua": float(np.interp(0.55, levels, up)) * 1e6, "idn_ua": float(np.interp(0.55, levels, dn)) * 1e6}


def startup_figures(time, vdd_node, pump_current, dummy, cpout, vdd):
    """Time from the supply at 90 percent to the pump current within 2 percent and DUMMY within 10 mV."""
    ramp = rising_edges(time, vdd_node, 0.9 * vdd)
    if not len(ramp):
        raise MeasureError("supply never reaches 90 percent")
    tail = time >= time[-1] - 100e-9
    final = float(np.mean(pump_current[tail]))
    if abs(final) < 10e-6:
        raise MeasureError(f"pump current {final * 1e6:.3g} uA at the end")
    bad = (np.abs(pump_current - final) > 0.02 * abs(final)) | (np.abs(dummy - cpout) > 10e-3)
    bad &= time >= ramp[0]
    last_bad = time[np.nonzero(bad)[0][-1]] if bad.any() else ramp[0]
    if last_bad >= time[-1] - 100e-9:
        raise MeasureError("not settled before the end of the run")
    return {"settle_us": (last_bad - ramp[0]) * 1e6, "final_ua": final * 1e6}

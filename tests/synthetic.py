"""Pulse trains of known charge, and raw files written from them."""

import numpy as np

from enndz_meas import schedule as s


def grid(stop, step=1e-12):
    return np.arange(0.0, stop, step)


def clock(time, edges, vdd=1.2, width=s.PERIOD / 2, ramp=s.EDGE):
    signal = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp, 0, 1)
        fall = np.clip((time - edge - width) / ramp, 0, 1)
        signal += vdd * (rise - fall)
    return signal


def pump(time, ref_edges, phases, up=100e-6, dn=100e-6, overlap=150e-12, up_first_delay=0.0):
    """Pump current: the leading edge starts its pulse, both end overlap after the lagging edge."""
    current = np.zeros_like(time)
    for edge, phase in zip(ref_edges, phases):
        fb = edge + phase
        end = max(edge, fb) + overlap
        current += up * ((time >= edge + up_first_delay) & (time < end))
        current -= dn * ((time >= fb) & (time < end))
    return current


def write_raw(path, vectors, ascii=False, cut=None):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    if ascii:
        lines = []
        for number, row in enumerate(table):
            lines.append(f" {number}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
        body = ("Values:\n" + "\n".join(lines) + "\n").encode()
    else:
        body = b"Binary:\n" + table.astype("<f8").tobytes()
    data = ("\n".join(header) + "\n").encode() + body
    if cut is not None:
        data = data[:cut]
    with open(path, "wb") as handle:
        handle.write(data)


def switch_gates(time, ref_edges, phases, overlap=150e-12, ramp=40e-12, vdd=1.2, up_delay=0.0, dn_end_late=0.0):
    """Switch-gate voltages of the pump() pulses: UP and DN high while on, UPB and DNB their complements.

    up_delay moves every UP rise; dn_end_late moves the DN end when DN is the later edge.
    """
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for edge, phase in zip(ref_edges, phases):
        fb = edge + phase
        end = max(edge, fb) + overlap
        up += trapezoid(time, edge + up_delay, end, ramp, vdd)
        dn += trapezoid(time, fb, end + (dn_end_late if phase > 0 else 0.0), ramp, vdd)
    return {"up": up, "upb": vdd - up, "dn": dn, "dnb": vdd - dn}


def trapezoid(time, start, stop, ramp, height):
    """A pulse whose edges are centred on start and stop."""
    rise = np.clip((time - start) / ramp + 0.5, 0, 1)
    fall = np.clip((time - stop) / ramp + 0.5, 0, 1)
    return height * (rise - fall)


def controller_pins(time, tests, cycles=8, delay=0.2e-9, vdd=1.2):
    """Test pins as the controller drives them, each test given as (name, start edge).

    Returns the pins and the (name, first, last) times between which each forced state pumps.
    """
    edge = s.ref_edge
    fall = lambda index: s.ref_edge(index) + s.PERIOD / 2
    hold_up = [(0.25e-9, fall(0) + delay)]
    hold_dn = [(0.25e-9, fall(0) + delay)]
    test, fb_sel, pumping = [], [], []
    for name, start in tests:
        first, last = edge(start + 3), edge(start + 3 + cycles)
        lines = (edge(start + 1) + delay, edge(start + 4 + cycles) + delay)
        if name.startswith("pad"):
            test.append(lines)
        if name.endswith("dn"):
            fb_sel.append(lines)
        kept, released = (hold_dn, hold_up) if name.endswith("up") else (hold_up, hold_dn)
        kept.append((edge(start) + delay, fall(start + 5 + cycles) + delay))
        released.append((edge(start) + delay, fall(start + 2) + delay))
        released.append((last + delay, fall(start + 5 + cycles) + delay))
        pumping.append((name, first + delay, last + delay))
    pins = {}
    for pin, spans in (("test", test), ("fb_sel", fb_sel), ("hold_up", hold_up), ("hold_dn", hold_dn)):
        pins[pin] = sum((trapezoid(time, rise, fall_time, 50e-12, vdd) for rise, fall_time in spans),
                        np.zeros_like(time))
    return pins, pumping

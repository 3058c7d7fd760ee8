import re

import numpy as np
import pytest

from enndz_meas import figures, schedule as s, stimuli
from enndz_meas.__main__ import measure
from enndz_meas.charge import MeasureError, charge_between, rising_edges, window_charges, window_mean
from synthetic import clock, controller_pins, grid, pump, switch_gates

PHI = 100e-12


def train(phases, up=100e-6, dn=100e-6, overlap=150e-12):
    edges = [s.ref_edge(index) for index in range(len(phases) + 1)]
    time = grid(edges[-1] + s.PERIOD, 0.5e-12)
    return time, clock(time, edges), pump(time, edges[:-1], phases, up, dn, overlap)


@pytest.mark.parametrize("up, dn", [(100e-6, 100e-6), (110e-6, 90e-6), (90e-6, 110e-6)])
@pytest.mark.parametrize("phase", [PHI, -PHI, 7e-12, -230e-12])
def test_window_charge_of_a_pulse_train(up, dn, phase):
    overlap = 150e-12
    time, ref, current = train([phase] * 4, up, dn, overlap)
    centres = rising_edges(time, ref, 0.6)[:4]
    charges = window_charges(time, current, centres, s.PERIOD)
    # the leading side is on for |phase| + overlap, the lagging one for overlap
    if phase > 0:
        expected = up * (phase + overlap) - dn * overlap
    else:
        expected = up * overlap - dn * (-phase + overlap)
    assert charges == pytest.approx([expected] * 4, rel=1e-2, abs=1e-16)


def test_windows_are_centred_on_ref_edges():
    # a DN pulse that starts 1 ns before the next REF edge belongs to the next window
    time, ref, current = train([0, 0, 0])
    current = current - 100e-6 * ((time >= s.ref_edge(1) - 1e-9) & (time < s.ref_edge(1) - 0.9e-9))
    centres = rising_edges(time, ref, 0.6)[:3]
    charges = window_charges(time, current, centres, s.PERIOD)
    assert charges[0] == pytest.approx(0, abs=1e-17)
    assert charges[1] == pytest.approx(-10e-15, rel=2e-3)


def test_window_outside_run_fails():
    time, ref, current = train([0, 0])
    with pytest.raises(MeasureError):
        window_charges(time, current, [time[-1]], s.PERIOD)


def test_window_on_repeated_time_points_has_no_width():
    # ngspice repeats the time point of a breakpoint, here a current step at 2 ns
    time = np.array([0, 1, 2, 2, 2, 3]) * 1e-9
    current = np.array([1, 1, 1, 2, 3, 3]) * 1e-6
    assert window_mean(time, current, 1e-9, 3e-9) == pytest.approx(2e-6, rel=1e-12)
    with pytest.raises(MeasureError, match="averaging window at 2 ns has no width"):
        window_mean(time, current, time[2], time[4])
    with pytest.raises(MeasureError, match="window at 2 ns has no width"):
        charge_between(time, current, time[2], time[4])
    with pytest.raises(MeasureError, match="ends before it starts"):
        window_mean(time, current, 3e-9, 1e-9)


def charges_from_model(up=100e-6, dn=100e-6, dead=0.0, q0=0.0):
    result = {}
    for phase in s.DEADZONE_POINTS:
        magnitude = max(abs(phase) - dead, 0)
        result[phase] = q0 + (up * magnitude if phase > 0 else -dn * magnitude)
    return result


def test_gain_figures_linear_pump():
    figures_ = figures.gain_figures(charges_from_model(q0=-0.5e-15))
    assert figures_["ratio_up"] == pytest.approx(1)
    assert figures_["ratio_dn"] == pytest.approx(1)
    assert figures_["ratio_2ps_up"] == pytest.approx(1)
    assert figures_["spo_ps"] == pytest.approx(5.0)
    assert figures_["gain_up_ua"] == pytest.approx(100)


@pytest.mark.parametrize("up, dn", [(120e-6, 80e-6), (80e-6, 120e-6)])
def test_gain_figures_unequal_currents_and_dead_zone(up, dn):
    dead = 5e-12
    result = figures.gain_figures(charges_from_model(up, dn, dead=dead))
    large = np.mean([(p - dead) / p for p in (50e-12, 100e-12, 150e-12, 200e-12)])
    assert result["ratio_up"] == pytest.approx(0.5 / large)
    assert result["ratio_dn"] == pytest.approx(0.5 / large)
    assert result["gain_up_ua"] == pytest.approx(up * 1e6 * large)
    assert result["gain_dn_ua"] == pytest.approx(dn * 1e6 * large)


def test_gain_figures_catch_a_swapped_sign():
    swapped = {phase: -charge for phase, charge in charges_from_model().items()}
    with pytest.raises(MeasureError, match="wrong sign"):
        figures.gain_figures(swapped)


def test_deadzone_from_pulse_train():
    time, ref, current = train(s.DEADZONE_PHASES, up=104e-6, dn=96e-6)
    flat = np.full_like(time, 0.55)
    result = figures.deadzone_figures(time, ref, current, flat + 1e-3, flat)
    assert result["ratio_up"] == pytest.approx(1, abs=0.01)
    assert result["ratio_dn"] == pytest.approx(1, abs=0.01)
    assert result["gain_up_ua"] == pytest.approx(104, rel=0.01)
    assert result["gain_dn_ua"] == pytest.approx(96, rel=0.01)
    # overlap charge (104 - 96) uA x 150 ps = 1.2 fC at zero phase
    assert result["q0_fc"] == pytest.approx(1.2, rel=0.01)
    assert result["spo_ps"] == pytest.approx(-12, rel=0.01)
    assert result["dummy_error_mv"] == pytest.approx(1, rel=1e-6)


def test_loop_kpd():
    time, ref, current = train(s.LOOP_PHASES, up=95e-6, dn=105e-6)
    result = figures.loop_figures(time, ref, current)
    assert result["kpd_ua"] == pytest.approx(100, rel=2e-3)


def test_loop_kpd_reads_the_last_window_of_each_phase():
    # charge still settling in the earlier windows of a phase must not enter kpd
    time, ref, current = train(s.LOOP_PHASES, up=110e-6, dn=90e-6)
    for index in (1, 2, 5, 6):
        start = s.ref_edge(index) + 1e-9
        current = current + 100e-6 * ((time >= start) & (time < start + 0.05e-9))
    assert figures.loop_figures(time, ref, current)["kpd_ua"] == pytest.approx(100, rel=2e-3)


@pytest.mark.parametrize("up, dn", [(110e-6, 90e-6), (90e-6, 110e-6)])
def test_core_and_deadzone_kpd(up, dn):
    # overlap charge (up - dn) x 150 ps at zero phase, kpd the mean of the two gains
    time, ref, current = train(s.CORE_PHASES, up=up, dn=dn)
    result = figures.core_figures(time, ref, current)
    assert result["kpd_ua"] == pytest.approx(100, rel=2e-3)
    assert result["q0_fc"] == pytest.approx((up - dn) * 150e-12 * 1e15, rel=0.01)
    time, ref, current = train(s.DEADZONE_PHASES, up=up, dn=dn)
    flat = np.full_like(time, 0.55)
    assert figures.deadzone_figures(time, ref, current, flat, flat)["kpd_ua"] == pytest.approx(100, rel=2e-3)


def frequency_case(offset, bad_cycle=None, start=None, dummy=None):
    period_fb = s.PERIOD / (1 + offset)
    if start is None:
        start = s.FREQUENCY_START["slow" if offset < 0 else "fast"]
    cycles = 30
    ref_edges = [s.ref_edge(k) for k in range(cycles + 2)]
    fb_edges = [s.ref_edge(0) + start + k * period_fb for k in range(cycles + 2)]
    time = grid(ref_edges[-1], 1e-12)
    ref, fb = clock(time, ref_edges), clock(time, fb_edges)
    sign = 1 if offset < 0 else -1
    current = np.zeros_like(time)
    for k, edge in enumerate(ref_edges[:-1]):
        value = sign * 50e-6 if k != bad_cycle else -sign * 50e-6
        current += value * ((time >= edge) & (time < edge + 1e-9))
    flat = np.full_like(time, 0.55)
    dummy = flat if dummy is None else dummy(time)
    return figures.frequency_figures(time, ref, fb, current, dummy, flat, cycles=cycles)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_frequency_counts_correct_cycles(offset):
    assert frequency_case(offset)["correct_cycles"] == 30
    assert frequency_case(offset, bad_cycle=7)["correct_cycles"] == 29
    start = frequency_case(offset)["start_phase_ps"]
    assert start == pytest.approx(152.5 if offset < 0 else -150, abs=1)


def test_frequency_dummy_recovery_and_a_dummy_that_never_returns():
    def returning(time):
        # 80 mV at 100 ns, back inside 3 mV 12 ns later
        return 0.55 + 0.08 * np.exp(-np.clip(time - 100e-9, 0, None) / 3e-9) * (time >= 100e-9)

    result = frequency_case(-0.01, dummy=returning)
    assert result["dummy_peak_mv"] == pytest.approx(80, abs=0.5)
    assert result["dummy_recovered"] == 1
    assert result["dummy_recovery_ns"] == pytest.approx(3 * np.log(80 / 3), abs=0.05)

    result = frequency_case(-0.01, dummy=lambda time: 0.55 + 0.02 * (time >= 100e-9) - 0.01 * (time >= 300e-9))
    assert result["dummy_recovered"] == 0
    assert result["dummy_end_error_mv"] == pytest.approx(10, abs=0.01)
    assert "dummy_recovery_ns" not in result
    assert result["correct_cycles"] == 30


@pytest.mark.parametrize("offset, start, slip", [(-0.01, -1000e-12, 4), (0.01, 1000e-12, 5)])
def test_frequency_finds_the_slip(offset, start, slip):
    # the lag crosses zero after |start| / 252.5 ps (slow) or / 247.5 ps (fast) cycles
    assert frequency_case(offset, start=start)["slip_cycle"] == slip


def test_ripple_removes_drift_and_reads_peak_to_peak():
    cycles = 12
    edges = [s.ref_edge(k) for k in range(cycles + 1)]
    time = grid(edges[-1] + s.PERIOD, 5e-12)
    ref = clock(time, edges)
    kick = sum(np.where((time > e) & (time < e + 1e-9), 2e-3, 0) for e in edges)
    vctrl = 0.55 + 1e-3 * time / 1e-7 + kick
    current = np.full_like(time, 200e-6)
    result = figures.ripple_figures(time, ref, vctrl, current, 1.2, cycles=cycles, measured=4)
    assert result["vpp_mv"] == pytest.approx(2.0, rel=0.02)
    assert result["power_uw"] == pytest.approx(240, rel=1e-6)


CYCLES = 8
TESTS = [("loop_up", 1), ("loop_dn", 15), ("pad_up", 29), ("pad_dn", 43)]
# edge at which the holds end the last test, the release follows 2.5 periods later
LAST_HOLD = TESTS[-1][1] + 3 + CYCLES


def controller_case(tests=TESTS, values=None, stop_edge=LAST_HOLD + 8, cycles=CYCLES):
    time = grid(s.ref_edge(stop_edge), 50e-12)
    pins, pumping = controller_pins(time, tests, cycles)
    values = values or {"loop_up": 100e-6, "loop_dn": -100e-6, "pad_up": 100e-6, "pad_dn": -100e-6}
    loop = np.zeros_like(time)
    pad = np.zeros_like(time)
    for name, first, last in pumping:
        inside = (time >= first) & (time < last)
        (pad if name.startswith("pad") else loop)[inside] = values[name]
    return time, loop, pad, pins


@pytest.mark.parametrize("pad_up, pad_dn, worst", [(102e-6, -97e-6, -3.0), (98e-6, -101e-6, -2.0)])
def test_testmode_picks_the_larger_error(pad_up, pad_dn, worst):
    values = {"loop_up": 100e-6, "loop_dn": -100e-6, "pad_up": pad_up, "pad_dn": pad_dn}
    time, loop, pad, pins = controller_case(values=values)
    result = figures.testmode_figures(time, loop, pad, pins)
    assert result["error_pct"] == pytest.approx(worst, rel=1e-3)
    assert result["loop_up_ua"] == pytest.approx(100, rel=1e-3)
    assert result["loop_dn_ua"] == pytest.approx(-100, rel=1e-3)


def test_testmode_segments_follow_the_pins():
    time, loop, pad, pins = controller_case()
    segments, (leave_start, leave_stop) = figures.testmode_segments(time, pins)
    assert [name for name, _, _ in segments] == ["loop_up", "loop_dn", "pad_up", "pad_dn"]
    # each forced state starts on the falling edge before its first pumping edge and ends on its last
    for (name, start, stop), test in zip(segments, TESTS):
        assert start == pytest.approx(s.ref_edge(test[1] + 2.5) + 0.2e-9, abs=0.1e-9)
        assert stop == pytest.approx(s.ref_edge(test[1] + 3 + CYCLES) + 0.2e-9, abs=0.1e-9)
    assert leave_start == pytest.approx(s.ref_edge(LAST_HOLD - 0.5) + 0.2e-9, abs=0.1e-9)
    assert leave_stop == pytest.approx(s.ref_edge(LAST_HOLD + 2.5) + 0.2e-9 + s.TESTMODE_LEAVE, abs=0.1e-9)


def test_testmode_exit_charge():
    time, loop, pad, pins = controller_case()
    # 2 fC into the filter as TEST drops, after the last test
    kick = s.ref_edge(LAST_HOLD + 1) + 1e-9
    loop = loop + 10e-6 * ((time >= kick) & (time < kick + 0.2e-9))
    result = figures.testmode_figures(time, loop, pad, pins)
    assert result["exit_charge_fc"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("tests, match", [
    ([("loop_up", 1), ("pad_up", 15), ("loop_dn", 29), ("pad_dn", 43)], "expected"),
    ([("loop_up", 1), ("loop_dn", 15), ("pad_up", 29)], "expected"),
    (TESTS + [("pad_dn", 57)], "expected"),
])
def test_testmode_wrong_sequence_fails(tests, match):
    time, loop, pad, pins = controller_case(tests=tests, stop_edge=LAST_HOLD + 22)
    with pytest.raises(MeasureError, match=match):
        figures.testmode_figures(time, loop, pad, pins)


def test_testmode_garbled_pins_fail():
    time, loop, pad, pins = controller_case()
    stuck = dict(pins, hold_dn=np.zeros_like(time))
    with pytest.raises(MeasureError, match="HOLD_DN swing"):
        figures.testmode_figures(time, loop, pad, stuck)
    # TEST high with both holds low between two tests
    glitch = pins["test"] + 1.2 * ((time > s.ref_edge(14.6)) & (time < s.ref_edge(14.9)))
    with pytest.raises(MeasureError, match="test 1 fb_sel 0 hold_up 0 hold_dn 0"):
        figures.testmode_figures(time, loop, pad, dict(pins, test=np.minimum(glitch, 1.2)))


def test_testmode_test_dropped_with_the_holds_fails():
    time, loop, pad, pins = controller_case()
    late = (time > s.ref_edge(LAST_HOLD + 1)) & (time < s.ref_edge(LAST_HOLD + 2.5) + 0.2e-9)
    with pytest.raises(MeasureError, match="still high"):
        figures.testmode_figures(time, loop, pad, dict(pins, test=np.where(late, 1.2, pins["test"])))


def test_testmode_short_forced_state_fails():
    time, loop, pad, pins = controller_case(cycles=3, tests=[("loop_up", 1), ("loop_dn", 10), ("pad_up", 19),
                                                           ("pad_dn", 28)], stop_edge=45)
    with pytest.raises(MeasureError, match="too short"):
        figures.testmode_figures(time, loop, pad, pins)


@pytest.mark.parametrize("up, dn", [(101e-6, 97e-6), (97e-6, 101e-6)])
def test_mismatch_worst_over_ramp(up, dn):
    _, windows = stimuli.mismatch_sequence()
    time = grid(windows["dn"][1], 50e-12)
    cpout = np.full_like(time, s.MISMATCH_LOW)
    current = np.zeros_like(time)
    for side, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        ramp = (time[inside] - start) / (stop - start)
        cpout[inside] = s.MISMATCH_LOW + ramp * (s.MISMATCH_HIGH - s.MISMATCH_LOW)
        # the error grows toward the top of the ramp
        value = (up if side == "up" else -dn) * (1 + (0.02 * ramp if side == "up" else 0))
        current[inside] = value
    result = figures.mismatch_figures(time, cpout, current, windows)
    top = up * (1 + 0.02 * (s.MISMATCH_HIGH - 0.002 - s.MISMATCH_LOW) / (s.MISMATCH_HIGH - s.MISMATCH_LOW))
    expected = max(abs(up - dn) / ((up + dn) / 2), abs(top - dn) / ((top + dn) / 2)) * 100
    assert result["worst_pct"] == pytest.approx(expected, rel=0.01)


def test_mismatch_ramps_cancel_the_output_capacitance():
    # equal currents, 1 pF on the held node: each forced state loses C dV/dt, which only cancels in UP
    # minus DN when the two ramps run in opposite directions (2.8 percent of error otherwise)
    text, windows = stimuli.mismatch_sequence()
    ramp = re.search(r"^vhold vctrl_hold 0 pwl\((.*)\)$", text, re.M).group(1).split()
    points = [(float(ramp[index][:-1]) * 1e-9, float(ramp[index + 1])) for index in range(0, len(ramp), 2)]
    time = grid(windows["dn"][1], 50e-12)
    output = np.interp(time, *zip(*points))
    charging = 1e-12 * np.gradient(output, time)
    current = np.zeros_like(time)
    for side, (start, stop) in windows.items():
        inside = (time > start) & (time < stop)
        current[inside] = (100e-6 if side == "up" else -100e-6) - charging[inside]
    assert output[np.searchsorted(time, windows["dn"][0]) + 10] > output[np.searchsorted(time, windows["dn"][1]) - 10]
    result = figures.mismatch_figures(time, output, current, windows)
    assert result["worst_pct"] == pytest.approx(0, abs=0.01)
    assert result["iup_ua"] == pytest.approx(100 - 1.4, abs=0.05)


def test_startup_settle_time():
    time = grid(4e-6, 1e-9)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.2
    pump_current = np.where(time < 1.6e-6, 50e-6, 100e-6)
    flat = np.full_like(time, 0.55)
    result = figures.startup_figures(time, vdd, pump_current, flat, flat, 1.2)
    assert result["settle_us"] == pytest.approx(1.6 - 0.9, abs=0.01)
    with pytest.raises(MeasureError):
        figures.startup_figures(time, vdd * 0.5, pump_current, flat, flat, 1.2)


def test_recovery_time_first_return_and_settled():
    time = np.linspace(0, 100e-9, 1001)
    error = np.where(time < 20e-9, 10e-3, 0.0) + np.where((time > 50e-9) & (time < 60e-9), 5e-3, 0.0)
    assert figures.recovery_time(time, error, 0.0, stay=False) == pytest.approx(20e-9, abs=0.2e-9)
    assert figures.recovery_time(time, error, 0.0) == pytest.approx(60e-9, abs=0.2e-9)
    with pytest.raises(MeasureError):
        figures.recovery_time(time, np.full_like(time, 5e-3), 0.0)


def test_deadzone_offset_comes_from_the_zero_phase_window():
    # a charge left over in the last settling window must not enter Q(0)
    time, ref, current = train(s.DEADZONE_PHASES)
    settle = s.ref_edge(s.DEADZONE_SETTLE - 1)
    current = current + 100e-6 * ((time >= settle + 1e-9) & (time < settle + 1.01e-9))
    flat = np.full_like(time, 0.55)
    result = figures.deadzone_figures(time, ref, current, flat, flat)
    assert result["q0_fc"] == pytest.approx(0, abs=0.01)
    assert result["spo_ps"] == pytest.approx(0, abs=0.1)


def test_ref_glitch_fails():
    time, ref, current = train(s.DEADZONE_PHASES)
    glitch = s.ref_edge(5) + s.PERIOD * 0.7
    ref = ref + 1.2 * ((time >= glitch) & (time < glitch + 20e-12))
    flat = np.full_like(time, 0.55)
    with pytest.raises(MeasureError, match="REF"):
        figures.deadzone_figures(time, ref, current, flat, flat)


def test_ref_without_logic_swing_fails():
    time, ref, current = train(s.LOOP_PHASES)
    with pytest.raises(MeasureError, match="swing"):
        figures.loop_figures(time, ref * 0.02 / 1.2, current)


def test_core_run_saved_from_a_late_start_fails():
    time, ref, current = train(s.CORE_PHASES, up=100e-6, dn=90e-6)
    result = figures.core_figures(time, ref, current)
    assert result["kpd_ua"] == pytest.approx(95, rel=2e-3)
    assert result["q0_fc"] == pytest.approx(1.5, rel=1e-2)

    # .tran 50p 200n 30n keeps nothing before 30 ns, so the first REF edge of the schedule is gone
    late = time >= 30e-9
    with pytest.raises(MeasureError, match=r"first REF edge at 45\.02 ns .* at 20 ns, so the run starts late"):
        figures.core_figures(time[late], ref[late], current[late])

    short = time < s.ref_edge(len(s.LOOP_PHASES) - 1)
    with pytest.raises(MeasureError, match="5 REF edges.*ends early or misses edges"):
        figures.loop_figures(time[short], ref[short], current[short])


def test_slip_run_counts_from_its_own_first_edge():
    edges = [s.SLIP_FIRST_REF + index * s.PERIOD for index in range(s.SLIP_CYCLES + 2)]
    time = grid(edges[-1], 5e-12)
    # FB 1 percent slow
    fb_edges = [edges[0] + 100e-12 + index * s.PERIOD / 0.99 for index in range(s.SLIP_CYCLES + 2)]
    current = sum(50e-6 * ((time >= edge) & (time < edge + 1e-9)) for edge in edges)
    flat = np.full_like(time, 0.55)
    plot = {"time": time, "v(ref_ip)": clock(time, edges), "v(fb_ip)": clock(time, fb_edges),
            "i(vcp_meter)": current, "v(dummy)": flat, "v(cpout)": flat}
    assert measure("slip", plot)["correct_cycles"] == s.SLIP_CYCLES
    with pytest.raises(MeasureError, match=r"first REF edge at 45\.02 ns .* at 20 ns"):
        measure("frequency", plot)


def test_testmode_short_run_fails():
    time, loop, pad, pins = controller_case(stop_edge=LAST_HOLD + 4)
    flat = np.full_like(time, 0.55)
    with pytest.raises(MeasureError, match="outside"):
        figures.testmode_figures(time, loop, pad, pins, flat, flat)


def switch_case(up_delay=0.0, dn_end_late=0.0, up=104e-6, dn=96e-6):
    edges = [s.ref_edge(index) for index in range(len(s.DEADZONE_PHASES) + 1)]
    time = grid(edges[-1] + s.PERIOD, 0.5e-12)
    ref = clock(time, edges)
    current = pump(time, edges[:-1], s.DEADZONE_PHASES, up, dn)
    gates = switch_gates(time, edges[:-1], s.DEADZONE_PHASES, up_delay=up_delay, dn_end_late=dn_end_late)
    # the pmos switch node dips 30 mV while UP is on in every window
    pswitch = 0.68 - 0.03 * gates["up"] / 1.2
    nswitch = np.full_like(time, 0.3)
    charges = figures.deadzone_figures(time, ref, current, np.full_like(time, 0.55), np.full_like(time, 0.55))
    return figures.switch_figures(time, ref, current, gates, pswitch, nswitch, charges)


def test_switch_figures_of_an_ideal_pair():
    result = switch_case()
    assert result["gate_edge_ps"] == pytest.approx(32, abs=0.5)
    assert result["skew_ps"] == pytest.approx(0, abs=0.5)
    assert result["overlap_ps"] == pytest.approx(150, abs=0.5)
    assert result["end_shift_ps"] == pytest.approx(0, abs=0.5)
    assert result["pswitch_pp_mv"] == pytest.approx(30, rel=1e-3)
    assert result["nswitch_pp_mv"] == pytest.approx(0, abs=1e-6)
    assert result["gain_balance_pct"] == pytest.approx(8, rel=0.02)
    assert result["settle_up_pct"] == pytest.approx(0, abs=1)
    assert result["settle_dn_pct"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("late", [4e-12, -4e-12])
def test_switch_figures_skew_and_end_shift(late):
    result = switch_case(up_delay=late, dn_end_late=late)
    assert result["skew_ps"] == pytest.approx(late * 1e12, abs=0.5)
    # the UP end minus the DN end moves by late between the two orders
    assert result["end_shift_ps"] == pytest.approx(abs(late) * 1e12, abs=0.5)
    assert result["overlap_ps"] == pytest.approx(150 - max(late, 0) * 1e12, abs=0.5)


def test_switch_figures_need_a_switching_gate():
    edges = [s.ref_edge(index) for index in range(len(s.DEADZONE_PHASES) + 1)]
    time = grid(edges[-1] + s.PERIOD, 1e-12)
    ref = clock(time, edges)
    flat = np.full_like(time, 0.6)
    gates = {"up": flat, "upb": flat, "dn": flat, "dnb": flat}
    charges = {"gain_up_ua": 100.0, "gain_dn_ua": 100.0}
    with pytest.raises(MeasureError):
        figures.switch_figures(time, ref, np.zeros_like(time), gates, flat, flat, charges)

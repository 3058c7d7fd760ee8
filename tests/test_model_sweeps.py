import numpy as np
import pytest

from enndz_meas import model, model_curve, model_loop, schedule as s
from enndz_meas.charge import MeasureError

PARAMETERS = {"GAIN_UP": 104e-6, "GAIN_DN": 100e-6, "Q_ZERO": -0.52e-15, "I_UP": 101e-6, "I_DN": 99e-6,
              "T_OVERLAP": 366.0, "T_EDGE": 200.0}


def test_curve_phases_span_a_period_and_are_densest_near_zero():
    phases = model_curve.curve_phases()
    assert 300 <= len(phases) <= 320
    assert phases[0] == pytest.approx(-s.PERIOD + 1e-12) and phases[-1] == pytest.approx(s.PERIOD - 1e-12)
    assert np.all(np.diff(phases) > 0)
    for phase in (0, 10e-12, -10e-12, 50e-12, -50e-12):
        assert phase in phases
    steps = np.diff(phases)
    middle = np.argmin(np.abs(phases))
    assert steps[middle] < 2e-12 and steps[0] > 500e-12


def test_curve_of_a_run_folder(tmp_path):
    for corner in model_curve.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        model.write_parameters(folder / model.PARAMETER_FILE, PARAMETERS)
    phases, result = model_curve.curves(tmp_path, tmp_path / "work", ["tt"], [-1e-9, 0.0, 50e-12, 5e-9])
    charges = result["tt"]
    assert charges[50e-12] == pytest.approx(-0.52e-15 + 104e-6 * 50e-12, rel=1e-6)
    assert charges[-1e-9] == pytest.approx(-0.52e-15 - 100e-6 * 200e-12 - 99e-6 * 800e-12, rel=1e-6)
    assert charges[5e-9] == pytest.approx(-0.52e-15 + 104e-6 * 200e-12 + 101e-6 * 4.8e-9, rel=1e-6)
    model_curve.write_csv(tmp_path / "curve.csv", phases, result)
    lines = (tmp_path / "curve.csv").read_text().splitlines()
    assert lines[0] == "phase_ps,charge_tt_fc" and lines[3] == "50.0000,4.680000"


def test_curve_without_parameter_files_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model_curve.curves(tmp_path, tmp_path / "work", ["tt"], [50e-12])


def step_lines(tau=0.5e-6, bump=0.0, slip=False):
    lines = []
    for index in range(600):
        ref = s.FIRST_REF + index * s.PERIOD
        mid = ref + s.PERIOD / 2
        after = max(mid - model_loop.T_SHIFT, 0.0)
        decay = np.exp(-after / tau) if mid > model_loop.T_SHIFT else 1.0
        move = 0.05 * (1 - decay) + 0.05 * bump * max(0.0, 1 - abs(after - 2e-6) / 2e-6)
        frequency = model_loop.F_LOCK + model_loop.SHIFT * decay if mid > model_loop.T_SHIFT else model_loop.F_LOCK
        error = 30e-9 if slip and index == 200 else 5e-12
        lines += [f"ref {ref * 1e12:.3f}", f"fb {(ref + error) * 1e12:.3f}",
                  f"mid {mid * 1e12:.3f} {0.55 + move:.9f} {frequency:.3f} {index * 1e-16:.9e}"]
    return lines


def test_step_figures_of_a_first_order_response():
    table = model_loop.cycle_table(step_lines())
    figures = model_loop.step_figures(table)
    # the frequency error falls from 25 MHz to 1 percent of it in tau ln(100), to the next sample
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), abs=0.03)
    assert figures["vctrl_move_mv"] == pytest.approx(50, rel=1e-3)
    assert abs(figures["overshoot_pct"]) < 0.1
    assert figures["slipped_cycles"] == 0
    assert figures["final_phase_error_ps"] == pytest.approx(5, abs=0.01)
    assert table["charge"][5] == pytest.approx(1e-16)


def test_step_figures_overshoot_and_slip():
    figures = model_loop.step_figures(model_loop.cycle_table(step_lines(tau=0.1e-6, bump=0.3, slip=True)))
    assert figures["overshoot_pct"] == pytest.approx(30, abs=0.5)
    assert figures["slipped_cycles"] == 1


def test_loop_record_garbled_or_cut_short_fails():
    lines = step_lines()
    with pytest.raises(MeasureError):
        model_loop.cycle_table(lines[:3 * 5])
    lines[40] = "mid 1e6 0.55x 2.4e9 0"
    with pytest.raises(MeasureError):
        model_loop.cycle_table(lines)
    with pytest.raises(MeasureError, match="not settled"):
        model_loop.step_figures(model_loop.cycle_table(step_lines(tau=3e-6)))


@pytest.mark.parametrize("kvco", [500e6, 1000e6])
def test_loop_in_icarus_moves_vctrl_by_the_step_over_kvco(tmp_path, kvco):
    lines = model_loop.run_loop(tmp_path, PARAMETERS, "loop", kvco=kvco, t_shift=1e-6, t_stop=8e-6)
    table = model_loop.cycle_table(lines)
    figures = model_loop.step_figures(table, t_shift=1e-6)
    assert figures["vctrl_move_mv"] == pytest.approx(25e6 / kvco * 1e3, rel=0.01)
    assert table["frequency"][-1] == pytest.approx(model_loop.F_LOCK, abs=50e3)
    # lock leaves the static phase offset -Q(0) over the UP gain, the FB edge late
    assert figures["final_phase_error_ps"] == pytest.approx(0.52e-15 / 104e-6 * 1e12, abs=0.2)
    assert figures["slipped_cycles"] == 0

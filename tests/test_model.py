import re

import numpy as np
import pytest

from enndz_meas import model, schedule as s, stimuli
from enndz_meas.charge import MeasureError
from enndz_meas.raw import RawError
from synthetic import clock, grid, pump, switch_gates, write_raw

OVERLAP = 150e-12


def phase_plot(phases, up, dn, step=0.5e-12):
    edges = [s.ref_edge(index) for index in range(len(phases) + 1)]
    time = grid(edges[-1] + s.PERIOD, step)
    gates = switch_gates(time, edges[:-1], phases, OVERLAP)
    return {"time": time, "v(ref_ip)": clock(time, edges), "i(vcp_meter)": pump(time, edges[:-1], phases, up, dn, OVERLAP),
            "v(upb)": gates["upb"], "v(dn)": gates["dn"]}


@pytest.mark.parametrize("up, dn", [(110e-6, 90e-6), (90e-6, 110e-6)])
def test_gain_parameters_of_a_known_pump(up, dn):
    parameters = model.gain_parameters(phase_plot(s.MODEL_GAIN_PHASES, up, dn))
    assert parameters["GAIN_UP"] == pytest.approx(up, rel=2e-3)
    assert parameters["GAIN_DN"] == pytest.approx(dn, rel=2e-3)
    assert parameters["Q_ZERO"] == pytest.approx((up - dn) * OVERLAP, rel=2e-2)
    assert parameters["T_OVERLAP"] == pytest.approx(OVERLAP * 1e12, abs=1)


def test_gain_parameters_catch_a_swapped_sign():
    plot = phase_plot(s.MODEL_GAIN_PHASES, 100e-6, 100e-6)
    plot["i(vcp_meter)"] = -plot["i(vcp_meter)"]
    with pytest.raises(MeasureError, match="wrong sign"):
        model.gain_parameters(plot)


def test_check_charge_at_50_ps():
    up, dn = 105e-6, 95e-6
    charge = model.check_charge(phase_plot(s.MODEL_CHECK_PHASES, up, dn))
    assert charge == pytest.approx(up * (50e-12 + OVERLAP) - dn * OVERLAP, rel=2e-3)


def forced_plot(up, dn):
    windows = stimuli.model_forced_sequence()[1]
    time = grid(windows["dn"][1] + 1e-9, 10e-12)
    current = np.zeros_like(time)
    current[(time >= windows["up"][0] - 5e-9) & (time <= windows["up"][1])] = up
    current[(time >= windows["dn"][0] - 5e-9) & (time <= windows["dn"][1])] = -dn
    return {"time": time, "i(vcp_meter)": current, "v(vctrl)": np.full_like(time, s.MODEL_OUTPUT)}


def test_forced_currents():
    parameters = model.forced_parameters(forced_plot(101e-6, 97e-6))
    assert parameters["I_UP"] == pytest.approx(101e-6, rel=1e-3)
    assert parameters["I_DN"] == pytest.approx(97e-6, rel=1e-3)


def test_forced_currents_of_the_wrong_sign_fail():
    with pytest.raises(MeasureError, match="wrong sign"):
        model.forced_parameters(forced_plot(-101e-6, 97e-6))


def test_forced_output_is_held_at_the_operating_point():
    text, windows = stimuli.model_forced_sequence()
    assert f"vhold vctrl_hold 0 pwl(0n {s.MODEL_OUTPUT} " in text
    assert windows["up"][1] - windows["up"][0] == pytest.approx(s.MODEL_FORCED_AVERAGE)


def test_error_is_model_minus_transistors_over_transistors():
    parameters = dict(zip(model.PARAMETERS, [1e-4, 1e-4, 5e-16, 1e-4, 1e-4, 300.0, 200.0]))
    assert model.figures_of(parameters, 6e-15, 5e-15)["charge_error_pct"] == pytest.approx(20)
    assert model.figures_of(parameters, 4e-15, 5e-15)["charge_error_pct"] == pytest.approx(-20)
    with pytest.raises(MeasureError):
        model.figures_of(parameters, 4e-15, -5e-15)


def raw_of(tmp_path, stop, cut=None):
    time = grid(stop, 1e-10)
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "i(vcp_meter)": np.zeros_like(time)}, cut=cut)
    return path


def test_full_raw_file_loads(tmp_path):
    assert len(model.load(raw_of(tmp_path, 100.05e-9), 100e-9)["time"]) > 100


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="ends at"):
        model.load(raw_of(tmp_path, 60e-9), 100e-9)


def test_truncated_or_missing_raw_fails(tmp_path):
    with pytest.raises(RawError):
        model.load(raw_of(tmp_path, 100.05e-9, cut=5000), 100e-9)
    with pytest.raises(RawError):
        model.load(tmp_path / "none.raw", 100e-9)


def test_decks_take_the_corner_netlist_and_not_the_circuit_files(tmp_path):
    names = model.write_decks(tmp_path, "/corner/header.spice", "/corner/cells.spice")
    assert names == ["model_check", "model_forced", "model_gain"]
    for name in names:
        deck = (tmp_path / f"{name}.sp").read_text()
        assert deck.startswith("ENNDZ model bench: ")
        assert ".include /corner/header.spice\n.include /corner/cells.spice\n" in deck
        # the blocks come from the corner netlist, and only the composition above them from the circuit folder
        assert re.findall(r"\S*circuit/\S*", deck) == [str(model.ROOT / "circuit" / "enndz.sp")]
        assert "set num_threads=1" in deck and ".options reltol=1e-5" in deck
        assert deck.count("vhold vctrl_hold") + (tmp_path / f"{name}.inc").read_text().count("vhold vctrl_hold") == 1
        assert model.stop_time((tmp_path / f"{name}.inc").read_text()) > 2 * s.PERIOD


def test_parameter_file_round_trip_and_garbled_files(tmp_path):
    parameters = dict(zip(model.PARAMETERS, [1.05e-4, 1.02e-4, 4.9e-16, 1.01e-4, 1.0e-4, 366.0, 200.0]))
    path = tmp_path / model.PARAMETER_FILE
    model.write_parameters(path, parameters)
    assert model.read_parameters(path) == pytest.approx(parameters)
    text = path.read_text()
    path.write_text(text.replace("GAIN_DN", "GAIN_DOWN"))
    with pytest.raises(model.BenchError):
        model.read_parameters(path)
    path.write_text(text.replace("366", "36x6"))
    with pytest.raises(model.BenchError):
        model.read_parameters(path)
    path.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(model.BenchError, match="T_EDGE"):
        model.read_parameters(path)
    with pytest.raises(model.BenchError):
        model.read_parameters(tmp_path / "none.txt")


KNOWN = {"GAIN_UP": 110e-6, "GAIN_DN": 90e-6, "Q_ZERO": 0.5e-15, "I_UP": 101e-6, "I_DN": 99e-6,
         "T_OVERLAP": 300.0, "T_EDGE": 200.0}


def test_model_in_icarus_at_known_parameters(tmp_path):
    charges = model.run_model(tmp_path, KNOWN, [50e-12, -50e-12, 0.0, 1e-9, -1e-9])
    assert charges[50e-12] == pytest.approx(0.5e-15 + 110e-6 * 50e-12, rel=1e-6)
    assert charges[-50e-12] == pytest.approx(0.5e-15 - 90e-6 * 50e-12, rel=1e-6)
    assert charges[0.0] == pytest.approx(0.5e-15, rel=1e-6)
    # beyond T_EDGE a lone pulse carries its forced-state current
    assert charges[1e-9] == pytest.approx(0.5e-15 + 110e-6 * 200e-12 + 101e-6 * 800e-12, rel=1e-6)
    assert charges[-1e-9] == pytest.approx(0.5e-15 - 90e-6 * 200e-12 - 99e-6 * 800e-12, rel=1e-6)


def test_model_with_a_parameter_missing_fails(tmp_path):
    with pytest.raises(KeyError):
        model.run_model(tmp_path, {key: value for key, value in KNOWN.items() if key != "I_DN"}, [50e-12])

import pathlib
import re

import numpy as np
import pytest

from enndz_meas.raw import RawError, read_raw, vector
from synthetic import write_raw

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_ngspice_binary_and_ascii_alike():
    binary = read_raw(CASES / "rc_step.raw")
    text = read_raw(CASES / "rc_step_ascii.raw")
    assert sorted(binary) == ["i(v1)", "time", "v(in)", "v(out)"]
    assert np.allclose(binary["v(out)"], text["v(out)"], atol=1e-9)
    # rc of 1 ns, step at 1.1 ns: out at 6 ns is 1 - exp(-4.9)
    assert vector(binary, "V(OUT)")[-1] == pytest.approx(1 - np.exp(-4.9), abs=2e-3)
    assert np.all(np.diff(binary["time"]) > 0)


def test_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(x)": 2 * time})
    plot = read_raw(tmp_path / "a.raw")
    assert np.array_equal(plot["v(x)"], 2 * time)


@pytest.mark.parametrize("keep", [0.99, 0.5, 0.2])
def test_truncated_ngspice_file_fails(tmp_path, keep):
    data = (CASES / "rc_step.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(RawError, match="truncated|variable|Binary"):
        read_raw(cut)


def test_truncated_ascii_file_fails(tmp_path):
    data = (CASES / "rc_step_ascii.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 200])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


def test_garbled_files_fail(tmp_path):
    good = (CASES / "rc_step.raw").read_bytes()
    cases = {
        "no_points": good.replace(b"No. Points: 314", b"No. Points: abc"),
        "bad_header": good.replace(b"Flags: real", b"Flags real"),
        "no_data": good.replace(b"Binary:\n", b"Garbage:\n"),
        "bad_variable": good.replace(b"\t2\tv(out)\tvoltage", b"\tx\tv(out)\tvoltage"),
        "empty": b"",
    }
    for name, data in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_bytes(data)
        with pytest.raises(RawError):
            read_raw(path)


def test_non_finite_data_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "nan.raw", {"time": time, "v(x)": np.array([0, 1, np.nan, 0, 0])})
    with pytest.raises(RawError, match="non-finite"):
        read_raw(tmp_path / "nan.raw")


def test_missing_file_and_vector(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(RawError, match="missing"):
        vector(read_raw(CASES / "rc_step.raw"), "v(nothere)")


def test_two_plots_fail(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "first.raw", {"time": time, "v(x)": 2 * time})
    write_raw(tmp_path / "second.raw", {"time": time, "v(x)": 3 * time})
    both = tmp_path / "both.raw"
    both.write_bytes((tmp_path / "first.raw").read_bytes() + (tmp_path / "second.raw").read_bytes())
    with pytest.raises(RawError, match="2 plots"):
        read_raw(both)


@pytest.mark.parametrize("name", ["ascii_then_binary", "binary_then_ascii"])
def test_ascii_and_binary_plots_in_one_file_are_two_plots(name):
    with pytest.raises(RawError, match="2 plots"):
        read_raw(CASES / f"{name}.raw")


def test_plot_without_a_data_section_is_not_merged_with_the_next(tmp_path):
    data = (CASES / "ascii_then_binary.raw").read_bytes().replace(b"Values:\n", b"Values\n", 1)
    path = tmp_path / "garbled.raw"
    path.write_bytes(data)
    with pytest.raises(RawError, match="'Values' after the variable list"):
        read_raw(path)


def test_operating_point_ahead_of_the_transient_is_named():
    with pytest.raises(RawError, match="Operating Point"):
        read_raw(CASES / "op_then_tran.raw")


def test_single_operating_point_plot_is_named(tmp_path):
    data = (CASES / "rc_step.raw").read_bytes().replace(b"Plotname: Transient Analysis", b"Plotname: Operating Point")
    path = tmp_path / "op.raw"
    path.write_bytes(data)
    with pytest.raises(RawError, match="Operating Point"):
        read_raw(path)


def test_dc_sweep_is_refused_by_its_plot_name():
    expected = "the plot is 'DC transfer characteristic', where 'Transient Analysis' is expected"
    with pytest.raises(RawError, match=re.escape(expected)):
        read_raw(CASES / "dc_sweep.raw")


@pytest.mark.parametrize("name", ["rc_step.raw", "rc_step_ascii.raw"])
def test_more_points_than_the_header_count_fails(tmp_path, name):
    data = (CASES / name).read_bytes().replace(b"No. Points: 314", b"No. Points: 300")
    path = tmp_path / name
    path.write_bytes(data)
    with pytest.raises(RawError, match="holds more points than its header's count of 300"):
        read_raw(path)


def test_utf8_title_is_read(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(x)": 2 * time})
    data = (tmp_path / "a.raw").read_bytes().replace(b"Title: synthetic", "Title: µ-step ±5 %".encode())
    (tmp_path / "a.raw").write_bytes(data)
    assert np.array_equal(read_raw(tmp_path / "a.raw")["v(x)"], 2 * time)


@pytest.mark.parametrize("cut", [1, 3, 5, 9])
def test_ascii_file_cut_inside_its_last_value_fails(tmp_path, cut):
    data = (CASES / "rc_step_ascii.raw").read_bytes().rstrip()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)

import sys
import pathlib

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*rules.LAYERS[layer])
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def clean_layout():
    """An NMOS area with its tie, a PMOS area in a well, and wide lines at legal spaces."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    box(top, layout, "Activ", 0, 0, 2, 1)
    box(top, layout, "Activ", 15, 0, 16, 1)
    box(top, layout, "pSD", 14.9, -0.1, 16.1, 1.1)
    box(top, layout, "NWell", 0, 10, 4, 14)
    box(top, layout, "Activ", 1, 11, 3, 13)
    box(top, layout, "pSD", 0.9, 10.9, 3.1, 13.1)
    box(top, layout, "Metal1", 0, 20, 20, 20.5)
    box(top, layout, "Metal1", 0, 20.72, 20, 20.88)
    box(top, layout, "Metal2", 0, 30, 20, 30.5)
    box(top, layout, "Metal2", 0, 30.74, 20, 30.94)
    box(top, layout, "Metal3", 0, 40, 20, 52)
    box(top, layout, "Metal3", 0, 52.6, 20, 53)
    box(top, layout, "TopMetal2", 0, 60, 100, 66)
    box(top, layout, "TopMetal2", 0, 71, 100, 77)
    return layout, top


def run_case(tmp_path, change=None):
    layout, top = clean_layout()
    if change:
        change(layout, top)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return rules.main([str(path)])


def test_clean_case_passes(tmp_path, capsys):
    assert run_case(tmp_path) == 0
    out = capsys.readouterr().out
    assert "LU.b = 0" in out and "M1.e = 0" in out and "TM2.c = 0" in out


@pytest.mark.parametrize("rule, change", [
    # nmos area 25 um from the only tie
    ("LU.b", lambda layout, top: box(top, layout, "Activ", -10, 0, -9, 1)),
    # narrow line 0.2 um beside the wide metal1 line over 20 um
    ("M1.e", lambda layout, top: box(top, layout, "Metal1", 0, 19.64, 20, 19.8)),
    ("M2.e", lambda layout, top: box(top, layout, "Metal2", 0, 29.6, 20, 29.78)),
    # 12 um wide metal3 at 0.5 um from a 0.4 um line over 20 um
    ("M3.f", lambda layout, top: box(top, layout, "Metal3", 0, 52.5, 20, 52.6)),
    ("TM2.c", lambda layout, top: box(top, layout, "TopMetal2", 0, 55, 100, 56)),
])
def test_violating_copy_fails(tmp_path, capsys, rule, change):
    assert run_case(tmp_path, change) == 1
    assert f"{rule} = 0" not in capsys.readouterr().out


def test_short_run_beside_a_wide_line_passes(tmp_path):
    # 0.8 um of parallel run is below the 1 um that the rule needs
    assert run_case(tmp_path, lambda layout, top: box(top, layout, "Metal1", 5, 19.64, 5.8, 19.8)) == 0


def test_missing_layer_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("case")
    box(top, layout, "Metal1", 0, 0, 1, 1)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 1
    assert "no shapes on Activ" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    assert rules.main([str(path)]) == 1

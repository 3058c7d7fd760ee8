import pytest

from enndz_meas import ota_loop

CELLS = """.subckt enndz_ota VDD VSS INP INN OUT IBIAS
xpcasb OUT pcasgate foldb VDD sg13_lv_pmos w=24u l=0.3u
xncasb OUT
+ ncasgate sinkb VSS sg13_lv_nmos w=32u l=0.25u
xrz OUT zero VSS rppd w=4e-6 l=6e-6 b=0
xfeed INP OUT cap_cmim w=37e-6 l=37e-6
.ends enndz_ota
"""

DECK = """ENNDZ ota_loop bench
.include cells.spice
xota vdd 0 cpout dummy dummy ota_bias enndz_ota
vbreak dummy drains dc 0 ac 0
.control
op
.endc
.end
"""


def test_output_drains_move_to_their_own_port(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    copy = ota_loop.copy_deck(DECK, str(tmp_path), "xota", "drains")
    assert "xota vdd 0 cpout dummy dummy ota_bias drains enndz_ota_open" in copy
    assert ".subckt enndz_ota_open VDD VSS INP INN OUT IBIAS DRAINS" in copy
    assert "xpcasb DRAINS pcasgate foldb VDD sg13_lv_pmos" in copy
    assert "xncasb DRAINS ncasgate sinkb VSS sg13_lv_nmos" in copy
    # the capacitors and the resistor stay on the output pin
    assert "xrz OUT zero" in copy and "xfeed INP OUT" in copy
    assert ".control" not in copy and copy.endswith(".end\n")


def test_a_deck_without_the_instance_or_the_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(ota_loop.CopyError):
        ota_loop.copy_deck(DECK.replace("xota", "xother"), str(tmp_path), "xota", "drains")
    (tmp_path / "cells.spice").write_text(CELLS.replace("OUT pcasgate", "NET pcasgate").replace("xncasb OUT", "xncasb NET"))
    with pytest.raises(ota_loop.CopyError):
        ota_loop.copy_deck(DECK, str(tmp_path), "xota", "drains")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(ota_loop.CopyError):
        ota_loop.copy_deck(DECK, str(tmp_path), "xota", "drains")

# ==============================================================================
#  test_margins.py
#  Margins of the binding rows at wire 1 and 2
# ==============================================================================

import tomllib

import pytest

from ulualf import margins
from ulualf.corners import LIMITS

LIMITS_TEXT = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -35
[[spec]]
name = "bw"
figure = "model.bw_mhz"
min = 6
max = 14
[[spec]]
name = "power"
figure = "cycles.power_mw"
max = 13
corners = ["tt"]
[[spec]]
name = "spur_stretch"
figure = "pump.spur_dbc"
max = -45
stretch = true
[[spec]]
name = "spur_wire2"
figure = "pump.spur_dbc"
max = -35
stretch = true
at = { wire = 2 }
[[spec]]
name = "bw_wire2"
figure = "model.bw_mhz"
min = 6
max = 14
stretch = true
at = { wire = 2 }
[[spec]]
name = "lonely"
figure = "loop.locked"
min = 1
"""

VALUES = """row,where,value,unit,netlist
spur,tt,-50,dBc,schematic
spur,ss,-40,dBc,schematic
spur_wire2,tt wire=2.0,-48,dBc,schematic
spur_wire2,ss wire=2.0,-33,dBc,schematic
bw,tt,13,MHz,schematic
bw,ss,7,MHz,schematic
bw_wire2,tt wire=2.0,12,MHz,schematic
"""


def lines():
    return margins.table(tomllib.loads(LIMITS_TEXT), margins.read_values(VALUES), "run A")


def test_rows_with_a_wire_twin_only():
    names = {(line["row"], line["corner"]) for line in lines()}
    assert names == {("spur", "tt"), ("spur", "ss"), ("bw", "tt"), ("bw", "ss")}


def test_margin_to_a_lone_max_and_its_sign():
    found = {(line["row"], line["corner"]): line for line in lines()}
    assert found[("spur", "tt")]["margin_wire1"] == "15"
    assert found[("spur", "ss")]["margin_wire2"] == "-2"


def test_margin_to_the_nearer_of_two_limits_either_side():
    assert margins.margin(13, {"name": "bw", "min": 6, "max": 14}) == 1
    assert margins.margin(7, {"name": "bw", "min": 6, "max": 14}) == 1
    assert margins.margin(5, {"name": "bw", "min": 6, "max": 14}) == -1


def test_unmeasured_place_is_left_empty_not_zero():
    found = {(line["row"], line["corner"]): line for line in lines()}
    assert found[("bw", "ss")]["wire2"] == ""
    assert found[("bw", "ss")]["wire1"] == "7"


def test_source_of_each_bench():
    found = {(line["row"], line["corner"]): line for line in lines()}
    assert found[("bw", "tt")]["source"] == "model"
    assert found[("spur", "tt")]["source"] == "schematic"


def test_garbled_values_fail():
    with pytest.raises(margins.MarginError):
        margins.read_values("row,where,value\nspur,tt,high\n")
    with pytest.raises(margins.MarginError):
        margins.read_values("name,value\nspur,1\n")
    with pytest.raises(margins.MarginError):
        margins.read_values("row,where,value\nspur,tt wire=two,1\n")
    with pytest.raises(margins.MarginError):
        margins.read_values("row,where,value\n")


def test_row_without_limit_fails():
    with pytest.raises(margins.MarginError):
        margins.margin(1.0, {"name": "x"})


def test_locked_limits_give_every_binding_row():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    names = [row["name"] for row in margins.binding_rows(limits)]
    assert names == ["range_low", "range_high", "band_overlap", "bandwidth_n8", "bandwidth_n16", "peaking_n8",
                     "peaking_n16", "cold_start", "jitter", "spur", "static_phase_error", "power", "frac_cold_start",
                     "frac_spur", "frac_jitter"]


def test_rows_table_marks_missed_and_corners_not_run():
    limits = tomllib.loads(LIMITS_TEXT)
    values = margins.read_values(VALUES + "power,tt,14,mW,schematic\n")
    found = {line["row"]: line for line in margins.rows_table(limits, values)}
    assert "spur_stretch" not in found
    assert found["power"]["ss"] == "-"
    assert found["power"]["tt"] == "14 (missed)"
    assert found["spur"]["ss"] == "-40"
    assert found["lonely"]["tt"] == "not measured"
    assert found["bw"]["limit"] == "at least 6, at most 14"


def test_rst_table_has_one_cell_a_heading_and_value():
    text = margins.rst("T", (("a", "A"), ("b", "B")), [{"a": "1", "b": ""}], "note")
    assert text.splitlines()[0] == ".. note"
    assert "   * - A" in text and "     - B" in text
    assert "   * - 1" in text and "     - not measured" in text

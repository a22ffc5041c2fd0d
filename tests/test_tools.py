# ==============================================================================
#  test_tools.py
#  Kit-cell copies, corner headers and saved operating points
# ==============================================================================

import pathlib

import pytest

from ulualf import corners, kitcells, loop, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def table():
    return kitcells.subcircuits(kitcells.joined_lines((CASES / "buffer.cdl").read_text()))


def test_kit_cell_gets_osdi_names_no_width_and_the_spice_port_order():
    text = kitcells.cell_text("BUFx9_TEST", table())
    lines = text.splitlines()
    assert lines[0] == ".subckt BUFx9_TEST VSS VDD A Y"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 4
    assert all("w=" not in line.lower() for line in devices)
    assert "NMM0 AN A VDD VDD pmos_rvt l=20n nfin=2" in devices
    assert lines[-1] == ".ends"


def test_kit_cell_with_other_ports_is_refused():
    with pytest.raises(ValueError):
        kitcells.cell_text("ODD_TEST", table())


def test_missing_kit_cell_is_refused():
    with pytest.raises(KeyError):
        kitcells.cell_text("NAND9_TEST", table())


def test_header_carries_the_corner():
    text = corners.header("ss")
    assert "7nm_SS.pm" in text
    assert ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text and ".param cscale=1.1" in text


def test_unknown_corner_or_kit_fails(monkeypatch):
    with pytest.raises(KeyError):
        corners.corner("nokit")
    table_with_nokit = {"tt": dict(corners.corners()["tt"], process="nokit")}
    monkeypatch.setattr(corners, "corners", lambda: table_with_nokit)
    with pytest.raises(FileNotFoundError):
        corners.header("tt")


def test_saved_operating_point_keeps_circuit_nodes_only(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time vdd xdut.vctrl n.xdut.nm1#t vdd#branch\n 0 0.7 0.31 0.2 -1e-3\n")
    assert loop.node_voltages(path) == {"vdd": 0.7, "xdut.vctrl": 0.31}


@pytest.mark.parametrize("text", ["", " time vdd\n", " time vdd xdut.vctrl\n 0 0.7\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationFailed):
        loop.node_voltages(path)

# ==============================================================================
#  test_netlists.py
#  Every listed cell is transistors, resistors and capacitors only
# ==============================================================================

import pathlib
import re
import tomllib

import pytest

from ulualf import junction

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ulualf.toml"
MODELS = {"nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt", "nmos_slvt", "pmos_slvt"}
PORTS = {
    "ulualf_pfd": "REF_IN FB UP UPB DN DNB CLK_REF VDD VSS",
    "ulualf_cp": "UP UPB DN DNB CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN IBIAS VCP VREF VDD VSS",
    "ulualf_alf": "VCP VREF VPRE PRE_FOLLOW PRE_CHARGE IBIAS VCTRL VDD VSS",
    "ulualf_ring": "VCTRL VBAND P3 P2 P1 P0 N3 N2 N1 N0 VDD VSS",
    "ulualf_band_dac": "BAND3 BAND2 BAND1 BAND0 FAST VBAND VDD VSS",
    "ulualf_outbuf": "IN INB OUT DIV_OUT VDD VSS",
    "ulualf_div": "IN M3 M2 M1 M0 FB CLK_DIV2 VDD VSS",
    "ulualf_cmp": "VCTRL VLO VHI CLK CMP_HI CMP_LO VDD VSS",
    "ulualf_bias": "EN PRE IBIAS_CP IBIAS_ALF VLO VMID VHI VPA VPB VDD VSS",
    "ulualf_vpre": "VPA VMID VPB SEL_PA SEL_MID SEL_PB VPRE VDD VSS",
}


def statements(path):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        text = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def subcircuits(lines):
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is None:
            raise ValueError(f"a line stands outside every subcircuit: {line}")
        else:
            found[current]["body"].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} is never closed")
    return found


def cells():
    with open(CONFIG, "rb") as handle:
        return {cell["name"]: ROOT / cell["schematic"] for cell in tomllib.load(handle)["cell"]}


def element_faults(name, table, allowed_calls):
    faults = []
    for subcircuit, content in table.items():
        for line in content["body"]:
            words = line.split()
            letter = words[0][0].upper()
            if letter == "N":
                models = [w for w in words[1:] if w in MODELS]
                if len(models) != 1:
                    faults.append(f"{subcircuit}: transistor without a kit model: {line}")
            elif letter == "R":
                if "rscale" not in line:
                    faults.append(f"{subcircuit}: resistor not scaled by rscale: {line}")
            elif letter == "C":
                if "cscale" not in line:
                    faults.append(f"{subcircuit}: capacitor not scaled by cscale: {line}")
            elif letter == "X":
                if any(re.fullmatch(r"m\s*=.*", w, re.I) for w in words):
                    faults.append(f"{subcircuit}: m= on a subcircuit instance: {line}")
                callee = [w for w in words[1:] if "=" not in w][-1]
                if callee not in allowed_calls or callee == subcircuit:
                    faults.append(f"{subcircuit}: calls {callee}, which is not its own: {line}")
            else:
                faults.append(f"{subcircuit}: element {words[0]} is not a transistor, resistor or capacitor")
    return faults


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_block_is_listed_as_a_cell(name):
    assert name in cells()


@pytest.mark.parametrize("name, path", sorted(cells().items()))
def test_cell_is_transistors_only(name, path):
    table = subcircuits(statements(path))
    assert name in table, f"{path} does not define {name}"
    helpers = set(table) - {name}
    assert all(helper.startswith(name + "_") for helper in helpers), f"helper subcircuits of {name}: {helpers}"
    assert element_faults(name, table, helpers) == []


@pytest.mark.parametrize("name, path", sorted(cells().items()))
def test_cell_ports_follow_the_architecture(name, path):
    table = subcircuits(statements(path))
    assert " ".join(table[name]["ports"]) == PORTS[name]


def test_top_level_holds_only_blocks_loads_and_wires():
    table = subcircuits(statements(ROOT / "ip" / "ulualf.spice"))
    assert list(table) == ["ulualf"]
    faults = element_faults("ulualf", table, set(PORTS) | {"BUFx4_ASAP7_75t_R"})
    assert faults == []
    called = [[w for w in line.split() if "=" not in w][-1] for line in table["ulualf"]["body"] if line[0] in "xX"]
    assert sorted(c for c in called if c in PORTS) == sorted(PORTS)


def test_checker_catches_a_behavioural_source(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt ulualf_bad A B VDD VSS\nNm1 A B VSS VSS nmos_lvt l=21n nfin=2\n"
                    "Bx A VSS V = V(B)\nXsub A B ulualf_bad_inner m=2\n.ends\n"
                    ".subckt ulualf_bad_inner A B\nR1 A B 1k\n.ends\n")
    table = subcircuits(statements(path))
    faults = element_faults("ulualf_bad", table, {"ulualf_bad_inner"})
    assert any("Bx" in fault for fault in faults)
    assert any("m=" in fault for fault in faults)
    assert any("rscale" in fault for fault in faults)


def test_checker_refuses_a_garbled_netlist(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt ulualf_open A VSS\nR1 A VSS {1k * rscale}\n")
    with pytest.raises(ValueError):
        subcircuits(statements(path))


# ---- junction geometry -------------------------------------------------------------
def test_every_transistor_carries_its_junction_geometry():
    faults = []
    for path in junction.paths():
        for number, line in enumerate(path.read_text().splitlines(), 1):
            reason = junction.stale(line)
            if reason:
                faults.append(f"{path.name}:{number}: {reason}")
    assert junction.paths(), "no netlists found"
    assert faults == []


def test_junction_geometry_of_known_devices():
    one = junction.geometry(1)
    assert one["asej"] == pytest.approx(6.5e-9 * 33e-9)
    assert one["psej"] == pytest.approx(2 * (6.5e-9 + 33e-9))
    wide = junction.geometry(4, fingers=2, length=42e-9)
    strip = (3 * 27e-9 + 6.5e-9) * 33e-9
    assert wide["asej"] == pytest.approx(2 * strip)
    assert wide["adej"] == pytest.approx(strip)
    assert junction.geometry(4, fingers=3)["adej"] == pytest.approx(2 * strip)


def test_junction_check_catches_missing_and_stale_lines():
    bare = "Nx d g s b nmos_lvt l=21n nfin=4   $ comment"
    assert junction.stale(bare) == "asej missing"
    written = junction.annotate(bare)
    assert junction.stale(written) is None
    assert written.endswith("$ comment")
    assert junction.stale(written.replace("nfin=4", "nfin=8")).startswith("asej=")
    assert junction.stale("Cw a b 1f") is None
    with pytest.raises(ValueError):
        junction.stale("Nx d g s b nmos_lvt l=21n")
    with pytest.raises(ValueError):
        junction.geometry(2, length=14e-9)

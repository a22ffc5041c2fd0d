# ==============================================================================
#  test_logic.py
#  Control logic benches, reset test and d_cosim wrapper
# ==============================================================================

import shutil
import subprocess

import pytest

from ulualf import logic

ROOT = logic.ROOT

VDD = 0.7


# ---- reset test -----------------------------------------------------------------
def test_no_output_is_unknown_during_or_after_reset(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        logic.reset_unknowns(tmp_path)


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = x\n",
                                  "reset_unknowns = 0\nreset_unknowns = 3\n"])
def test_unparsed_bench_output_raises(text):
    with pytest.raises(logic.LogicBenchFailed):
        logic.counts(text, ["reset_unknowns"])


def test_counts_reads_each_figure():
    assert logic.counts("failures = 2\ncases = 9\n", ["failures", "cases"]) == {"failures": 2, "cases": 9}


# ---- unit testbench ---------------------------------------------------------------
def test_unit_bench_passes_every_case(tmp_path):
    figures = logic.unit_bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["cases"] >= 9


# ---- gain trim testbench -------------------------------------------------------------
def test_trim_bench_passes_every_case(tmp_path):
    figures = logic.trim_bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["cases"] >= 12


# A clamp to 63 that always fails (the plain clamp rule) or never fails must be caught.
@pytest.mark.parametrize("rule", ["1'b1", "1'b0"])
def test_trim_bench_catches_a_wrong_clamp_rule(tmp_path, rule):
    source = (logic.RTL / "ulualf_ctrl_gain_trim.sv").read_text()
    broken = source.replace("if (clamp_fails) begin", f"if ({rule}) begin")
    assert broken != source
    (tmp_path / "ulualf_ctrl_gain_trim.sv").write_text(broken)
    vvp = tmp_path / "broken.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "gain_trim_tb", "-o", str(vvp),
                    str(logic.BENCHES / "gain_trim_tb.sv"), str(tmp_path / "ulualf_ctrl_gain_trim.sv"),
                    str(logic.RTL / "ulualf_ctrl_divider.sv")], check=True)
    assert logic.counts(logic.simulate(vvp), ["failures"])["failures"] > 0


def test_a_missing_testbench_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.compile_design([tmp_path / "absent_tb.sv"], tmp_path / "absent.vvp", top="absent_tb")


# ---- d_cosim wrapper ----------------------------------------------------------------
# The deck reads DIVIDER after reset (M = 8) and after a bus write of M = 5 on
# the CLK_REF edge at 20.8 ns.
EXPECTED = {
    "reset": {"enable": 0, "vpre_mid": 1, "band3": 1, "code5": 1, "m0": 0, "m2": 0, "m3": 1,
              "rdata0": 0, "rdata2": 0, "rdata3": 1},
    "written": {"enable": 0, "vpre_mid": 1, "band3": 1, "code5": 1, "m0": 1, "m2": 1, "m3": 0,
                "rdata0": 1, "rdata2": 1, "rdata3": 0},
}


def test_wrapper_runs_under_d_cosim_with_the_interface_bit_order(tmp_path):
    figures = logic.cosim_run(tmp_path)
    for moment, bits in EXPECTED.items():
        for name, level in bits.items():
            assert figures[f"{name}_{moment}"] == pytest.approx(level * VDD, abs=0.01), f"{name} at {moment}"


def test_wrapper_output_follows_the_clock_edge_within_its_delay(tmp_path):
    figures = logic.cosim_run(tmp_path)
    assert figures["m0_edge_before"] == pytest.approx(0.0, abs=0.01)
    assert figures["m0_edge_after"] == pytest.approx(VDD, abs=0.01)


# ---- logic fault ------------------------------------------------------------------
def test_logic_fault_says_it_is_deliberate_and_applies(tmp_path):
    patch = logic.ROOT / "tests" / "faults" / "band_search_wrong_way.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    shutil.copytree(logic.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "--dry-run", "-i", str(patch)], cwd=tmp_path, check=True)


# The oscillator of the trim deck gives 1947.6, 2048 and 2148.4 counts at VPA,
# VMID and VPB for N = 16, so the lower half holds 128 N with COUNT_DELTA 100.4
# and K_TRIM = 188 gives code round(188 x 16 / 100.4) = 30.
def test_gain_trim_and_lock_detector_under_d_cosim(tmp_path):
    figures = logic.cosim_run(tmp_path, logic.COSIM_TRIM_DECK)
    trimmed = {name[:-len("_trimmed")]: level for name, level in figures.items() if name.endswith("_trimmed")}
    assert figures["vctrl_held_at_vpa"] == pytest.approx(0.252, abs=0.001)
    assert abs(logic.bus_value(trimmed, "delta", 12) - 100.4) <= 2
    assert logic.bus_value(trimmed, "code", 6) == 30
    assert trimmed["half"] == pytest.approx(0.0, abs=0.01)
    assert trimmed["cal_done"] == pytest.approx(VDD, abs=0.01)
    assert trimmed["cal_fail"] == pytest.approx(0.0, abs=0.01)
    assert figures["locked_early"] == pytest.approx(0.0, abs=0.01)
    assert figures["locked_late"] == pytest.approx(VDD, abs=0.01)


@pytest.mark.parametrize("levels, value", [((0.0, 0.7, 0.7), 6), ((0.7, 0.0, 0.0), 1)])
def test_bus_value_reads_bits_lowest_first(levels, value):
    figures = {f"bit{i}": level for i, level in enumerate(levels)}
    assert logic.bus_value(figures, "bit", 3) == value


@pytest.mark.parametrize("figures", [{"bit0": 0.35, "bit1": 0.0}, {"bit0": 0.0}])
def test_bus_value_refuses_a_mid_level_or_missing_bit(figures):
    with pytest.raises((logic.LogicBenchFailed, KeyError)):
        logic.bus_value(figures, "bit", 2)


# ---- edge counter -------------------------------------------------------------------
def test_edge_counter_follows_a_plain_increment_through_every_chunk_carry(tmp_path):
    image = tmp_path / "edge_counter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "logic" / "edge_counter_tb.sv"),
                    str(ROOT / "rtl" / "ulualf_ctrl_edge_counter.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    figures = logic.counts(output, ["checks", "failures"])
    assert figures["checks"] == (1 << 13) + 37 + 77
    assert figures["failures"] == 0

# ==============================================================================
#  test_kept_run.py
#  Start and timing read back from a kept loop run
# ==============================================================================

import dataclasses
import pathlib

import numpy as np
import pytest

from ulualf import benches, loop, measure

VDD = 0.7
SETUP = loop.Setup(header=pathlib.Path("h"), cells=[], folder=pathlib.Path("."), vdd=VDD, ratio=8)
TARGET = SETUP.target_hz


def square(time, edges, high):
    corners = np.sort(np.concatenate([edges, edges + 5e-12, edges + high, edges + high + 5e-12]))
    levels = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def write_deck(folder, vctrl):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{folder.name}.sp").write_text(
        f"loop\n.ic v(xdut.xalf.rc1)={vctrl:.6f} v(xdut.xalf.sum)=0.350000 v(xdut.vctrl)={vctrl:.6f}\n.end\n")


def free_run(folder, vctrl, frequency, delay):
    """A kept free run at VCTRL: the ring at FREQUENCY, REF crossing DELAY after its nominal rises."""
    write_deck(folder, vctrl)
    time = np.arange(0, loop.FREE_STOP + 1e-12, 0.5e-12)
    rises = np.array([rise for rise, _ in loop.periodic(1e-9, loop.FREE_STOP)])
    ring = np.arange(0.05e-9, loop.FREE_STOP, 1 / frequency)
    columns = {name: np.zeros_like(time) for name in loop.WAVES}
    columns["ref_in"] = square(time, rises + delay - 2.5e-12, loop.REFERENCE_PERIOD / 2)
    columns["clk_out"] = square(time, ring - 2.5e-12, 0.4 / frequency)
    np.savetxt(folder / "waves.txt", np.column_stack([time] + [columns[name] for name in loop.WAVES]))


def test_start_and_kvco_come_from_the_last_bracketing_pair(tmp_path):
    # A first pair that missed the target, then one that brackets it
    free_run(tmp_path / "bracket_1", 0.330, TARGET * 0.95, 40e-12)
    free_run(tmp_path / "bracket_2", 0.350, TARGET * 0.97, 40e-12)
    free_run(tmp_path / "bracket_3", 0.360, TARGET * 0.99, 30e-12)
    free_run(tmp_path / "bracket_4", 0.380, TARGET * 1.03, 30e-12)
    start = benches.kept_start(dataclasses.replace(SETUP, folder=tmp_path))
    assert start["kvco"] == pytest.approx(0.04 * TARGET / 0.02, rel=2e-3)
    assert start["vstart"] == pytest.approx(0.365, abs=0.05e-3)
    assert start["ref_delay"] == pytest.approx(30e-12, abs=0.5e-12)


@pytest.mark.parametrize("first, second", [(1.03, 0.99), (0.97, 0.99), (1.01, 1.03)])
def test_a_pair_that_falls_with_vctrl_or_misses_the_target_fails(tmp_path, first, second):
    free_run(tmp_path / "bracket_1", 0.36, TARGET * first, 30e-12)
    free_run(tmp_path / "bracket_2", 0.38, TARGET * second, 30e-12)
    with pytest.raises(measure.MeasurementError):
        benches.kept_start(dataclasses.replace(SETUP, folder=tmp_path))


def test_an_odd_or_broken_set_of_bracketing_runs_fails(tmp_path):
    free_run(tmp_path / "bracket_1", 0.36, TARGET * 0.99, 30e-12)
    run = dataclasses.replace(SETUP, folder=tmp_path)
    with pytest.raises(measure.MeasurementError):
        benches.kept_start(run)
    free_run(tmp_path / "bracket_3", 0.38, TARGET * 1.03, 30e-12)
    with pytest.raises(measure.MeasurementError):
        benches.kept_start(run)
    (tmp_path / "bracket_3").rename(tmp_path / "bracket_2")
    (tmp_path / "bracket_2" / "bracket_3.sp").rename(tmp_path / "bracket_2" / "bracket_2.sp")
    (tmp_path / "bracket_2" / "waves.txt").write_text("0 1 2\n")
    with pytest.raises(Exception):
        benches.kept_start(run)


def loop_attempt(folder, vctrl, free_hz, retry, held_error=0.0):
    write_deck(folder, vctrl)
    lines = [f"free_hz = {free_hz:.10e}", f"start_error_v = {(free_hz - TARGET) / 2e9:.10e}",
             f"lock_vctrl_v = {0.365:.10e}", f"held_vctrl_v = {0.365 + held_error:.10e}",
             f"held_error_v = {held_error:.10e}", "ref_anchor_ns = 1.374560123e+01", "pump_at_ns = 1.310560123e+01"]
    (folder / f"{folder.name}.log").write_text("\n".join(lines + (["start_retry = 1"] if retry else [])) + "\n")


def timing(aim=0.0):
    return loop.LockStep(kvco=2e9, aim=aim)


def test_the_run_that_went_on_is_found_after_a_corrected_preset(tmp_path):
    # C1 held VCTRL 2 mV under the lock voltage, so the preset moves up by 2 mV
    start = {"vstart": 0.36, "kvco": 2e9}
    loop_attempt(tmp_path / "loop_1", 0.36, TARGET, True, held_error=-2e-3)
    loop_attempt(tmp_path / "loop_2", 0.362, TARGET + 4e6, False, held_error=0.1e-3)
    folder, found, vstart = benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, timing())
    assert folder == tmp_path / "loop_2"
    assert vstart == pytest.approx(0.362, abs=1e-9)
    assert found["ref_anchor_ns"] == pytest.approx(13.7456012)
    folder, _, _ = benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, timing(), split=True)
    assert folder == tmp_path / "loop_2_placed"


def test_the_preset_is_corrected_by_the_held_error_not_the_frequency():
    timed = timing()
    assert timed.corrected([(0.36, TARGET)], {"held_error_v": -2e-3}, TARGET) == pytest.approx(0.362)
    assert timed.corrected([(0.36, TARGET + 4e6)], {"held_error_v": 0.5e-3}, TARGET) == pytest.approx(0.3595)
    assert timing(1e-3).corrected([(0.36, TARGET)], {"held_error_v": 0.0}, TARGET) == pytest.approx(0.361)
    with pytest.raises(measure.MeasurementError):
        timed.corrected([(0.36, TARGET)], {"start_error_v": 0.0}, TARGET)


def test_the_cycles_run_still_corrects_its_start_by_frequency():
    cycles = loop.Cycles(kvco=2e9)
    assert cycles.judged == "start_error_v"
    assert cycles.corrected([(0.36, TARGET + 4e6)], {}, TARGET) == pytest.approx(0.358)


def test_the_loop_run_judges_its_held_vctrl():
    setup = dataclasses.replace(SETUP, max_step=4e-12)
    lines = timing().control(setup)
    judged = [line for line in lines if line.startswith("if abs(")]
    assert judged == ["if abs(held_error_v - 0) > 0.0005"]
    assert "let held_error_v = held_vctrl_v - lock_vctrl_v" in lines
    assert not any("held" in line for line in loop.Cycles(kvco=2e9).control(setup))


def test_a_start_off_the_corrections_or_a_missing_figure_fails(tmp_path):
    start = {"vstart": 0.36, "kvco": 2e9}
    run = dataclasses.replace(SETUP, folder=tmp_path)
    loop_attempt(tmp_path / "loop_1", 0.3605, TARGET, False)
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, timing())
    loop_attempt(tmp_path / "loop_1", 0.36, TARGET, True)
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, timing())
    loop_attempt(tmp_path / "loop_1", 0.36, TARGET, False)
    text = (tmp_path / "loop_1" / "loop_1.log").read_text()
    (tmp_path / "loop_1" / "loop_1.log").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("held_error_v")) + "\n")
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, timing())
    (tmp_path / "loop_1" / "loop_1.log").write_text("free_hz = 5e9\n")
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, timing())


def test_a_start_offset_moves_the_first_start_and_the_aim(tmp_path):
    start = {"vstart": 0.36, "kvco": 2e9}
    loop_attempt(tmp_path / "loop_1", 0.363, TARGET + 6e6, False, held_error=3e-3)
    _, _, vstart = benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, timing(3e-3))
    assert vstart == pytest.approx(0.363)
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, timing())


# ---- figures of the bench ----------------------------------------------------------
def test_cpu_is_printed_beside_the_line_of_its_corner(capsys):
    benches.cpu_figures(dataclasses.replace(SETUP, corner="ss"), 1234.0)
    printed = capsys.readouterr().out
    assert "cpu_s = 1234\n" in printed and "cpu_budget_s = 1020" in printed
    assert benches.LOOP_CPU_BUDGET == {"tt": 1080.0, "ss": 1020.0, "ff": 720.0}


def test_a_corner_without_a_line_prints_no_budget_and_says_so(capsys):
    benches.cpu_figures(dataclasses.replace(SETUP, corner="ss_cold_low"), 900.0)
    captured = capsys.readouterr()
    assert "cpu_budget_s" not in captured.out and "no loop line" in captured.err


def test_held_figures_need_every_figure_of_the_run(capsys):
    found = {"lock_vctrl_v": 0.3654, "held_vctrl_v": 0.3652, "held_error_v": -0.2e-3}
    benches.held_figures(found)
    assert "held_error_mv = -0.2" in capsys.readouterr().out
    with pytest.raises(KeyError):
        benches.held_figures({k: v for k, v in found.items() if k != "lock_vctrl_v"})


@pytest.mark.parametrize("first, fails", [(94e-12, False), (-8e-12, True), (160e-12, True)])
def test_a_run_whose_step_is_not_where_its_timing_puts_it_fails(monkeypatch, first, fails):
    # A kept run made with another count of cycles in lock reads a lock error at the step's edge
    monkeypatch.setattr(loop, "read_waves", lambda folder, stop: (np.zeros(2), {}))
    monkeypatch.setattr(loop, "lock_analysis", lambda *args, **options: {"first_error": first})
    found = {"ref_anchor_ns": 12.5, "pump_at_ns": 11.86}
    if fails:
        with pytest.raises(measure.MeasurementError):
            benches.analyse_loop_run(SETUP, timing(), found, pathlib.Path("."))
    else:
        assert benches.analyse_loop_run(SETUP, timing(), found, pathlib.Path("."))[-1]["first_error"] == first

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


def loop_attempt(folder, vctrl, free_hz, retry):
    write_deck(folder, vctrl)
    lines = [f"free_hz = {free_hz:.10e}", f"start_error_v = {(free_hz - TARGET) / 2e9:.10e}",
             "ref_anchor_ns = 1.374560123e+01", "pump_at_ns = 1.310560123e+01"]
    (folder / f"{folder.name}.log").write_text("\n".join(lines + (["start_retry = 1"] if retry else [])) + "\n")


def test_the_run_that_went_on_is_found_after_a_corrected_start(tmp_path):
    start = {"vstart": 0.36, "kvco": 2e9}
    loop_attempt(tmp_path / "loop_1", 0.36, TARGET + 4e6, True)
    corrected = loop.next_start([(0.36, TARGET + 4e6)], TARGET, 2e9)
    assert corrected == pytest.approx(0.358)
    loop_attempt(tmp_path / "loop_2", corrected, TARGET + 1e5, False)
    folder, found, vstart = benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, 0.0)
    assert folder == tmp_path / "loop_2"
    assert vstart == pytest.approx(0.358, abs=1e-9)
    assert found["ref_anchor_ns"] == pytest.approx(13.7456012)
    folder, _, _ = benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, 0.0, split=True)
    assert folder == tmp_path / "loop_2_placed"


def test_a_start_off_the_corrections_or_a_missing_figure_fails(tmp_path):
    start = {"vstart": 0.36, "kvco": 2e9}
    run = dataclasses.replace(SETUP, folder=tmp_path)
    loop_attempt(tmp_path / "loop_1", 0.3605, TARGET, False)
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, 0.0)
    loop_attempt(tmp_path / "loop_1", 0.36, TARGET, True)
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, 0.0)
    (tmp_path / "loop_1" / "loop_1.log").write_text("free_hz = 5e9\n")
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(run, start, 0.0)


def test_a_start_offset_moves_the_first_start_and_the_aim(tmp_path):
    start = {"vstart": 0.36, "kvco": 2e9}
    loop_attempt(tmp_path / "loop_1", 0.363, TARGET + 6e6, False)
    _, _, vstart = benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, 3e-3)
    assert vstart == pytest.approx(0.363)
    with pytest.raises(measure.MeasurementError):
        benches.kept_loop_run(dataclasses.replace(SETUP, folder=tmp_path), start, 0.0)


# ---- start offset of the model -----------------------------------------------------
def start_waves(vctrl_window, rc1, sum_window, sum_at_pump, pump_on=12e-9, frequency=5e9):
    """VCTRL at VCTRL_WINDOW from 6 ns on, sum at SUM_WINDOW there and SUM_AT_PUMP from 11 ns, rc1 - sum fixed."""
    time = np.arange(0, 14e-9, 1e-12)
    vctrl = np.where(time < 6e-9, 0.30, vctrl_window)
    summing = np.where(time < 11e-9, sum_window, sum_at_pump)
    ring = np.arange(0.05e-9, time[-1], 1 / frequency)
    waves = {"vctrl": vctrl, "sum": summing, "rc1": summing + (rc1 - sum_window),
             "clk_out": square(time, ring, 0.4 / frequency)}
    return time, waves, pump_on


def test_start_offset_is_the_lock_voltage_above_the_held_vctrl():
    time, waves, pump_on = start_waves(0.3655, 0.3633, 0.3664, 0.3670)
    offset = loop.start_offset(time, waves, VDD, (7e-9, 10e-9), -0.2e-3, pump_on)
    assert offset == pytest.approx(0.3655 + 0.2e-3 - 0.3633, abs=2e-6)


@pytest.mark.parametrize("lock, held", [(0.3655, 0.3633), (0.3633, 0.3655)])
def test_start_offset_keeps_its_sign(lock, held):
    time, waves, pump_on = start_waves(lock, held, 0.3664, 0.3664)
    offset = loop.start_offset(time, waves, VDD, (7e-9, 10e-9), 0.0, pump_on)
    assert offset == pytest.approx(lock - held, abs=2e-6)


def test_start_offset_refuses_a_window_after_the_pump_or_garbled_waves():
    time, waves, pump_on = start_waves(0.3655, 0.3633, 0.3664, 0.3664)
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time, waves, VDD, (7e-9, 13e-9), 0.0, pump_on)
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time, waves, VDD, (7e-9, 7.3e-9), 0.0, pump_on)
    broken = dict(waves, rc1=np.where(time > 5e-9, np.nan, waves["rc1"]))
    with pytest.raises(measure.MeasurementError):
        loop.start_offset(time, broken, VDD, (7e-9, 10e-9), 0.0, pump_on)
    with pytest.raises(KeyError):
        loop.start_offset(time, {k: v for k, v in waves.items() if k != "sum"}, VDD, (7e-9, 10e-9), 0.0, pump_on)

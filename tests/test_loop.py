# ==============================================================================
#  test_loop.py
#  Lock judgement, REF timing and run checks on known signals
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from ulualf import loop, measure, spice

T = loop.REFERENCE_PERIOD
VDD = 0.7


def square(time, edges, high):
    """0/VDD square wave with 5 ps ramps rising at EDGES and staying high for HIGH."""
    corners = np.sort(np.concatenate([edges, edges + 5e-12, edges + high, edges + high + 5e-12]))
    levels = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def loop_waves(errors, n=16, drop=None, cycles=48):
    """REF, FB and ring waves whose FB edge k lags REF edge k by errors[k]."""
    time = np.arange(0, (cycles + 1) * T, 0.5e-12)
    ref_edges = 1e-9 + T * np.arange(cycles)
    fb_edges = ref_edges + np.asarray(errors)
    ring_edges = (fb_edges[:, None] + (T / n) * np.arange(n)[None, :]).ravel()
    if drop is not None:
        ring_edges = np.delete(ring_edges, drop)
    waves = {
        "ref_in": square(time, ref_edges, T / 2),
        "fb": square(time, fb_edges, T / 2),
        "clk_out": square(time, ring_edges, T / (2 * n)),
    }
    return time, waves


def test_a_loop_held_within_ten_picoseconds_is_locked():
    errors = np.where(np.arange(48) < 8, 60e-12, 10e-12)
    time, waves = loop_waves(errors)
    result = loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9)
    assert result["locked"] == 1
    assert result["residual"] == pytest.approx(10e-12, abs=0.01e-12)
    assert result["first_error"] == pytest.approx(60e-12, abs=0.01e-12)
    assert np.all(result["counts"] == 16)


@pytest.mark.parametrize("late", [25e-12, -25e-12])
def test_one_error_past_twenty_picoseconds_breaks_lock_either_sign(late):
    errors = np.full(48, 5e-12)
    errors[40] = late
    time, waves = loop_waves(errors)
    result = loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9)
    assert result["locked"] == 0
    assert result["residual"] == pytest.approx(25e-12, abs=0.01e-12)


def test_worst_error_is_found_in_either_order():
    first = np.full(48, 2e-12)
    first[30], first[40] = 15e-12, -19e-12
    second = np.full(48, 2e-12)
    second[30], second[40] = -19e-12, 15e-12
    for errors in (first, second):
        time, waves = loop_waves(errors)
        result = loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9)
        assert result["residual"] == pytest.approx(19e-12, abs=0.01e-12)
        assert result["locked"] == 1


def test_a_missing_ring_cycle_breaks_lock():
    time, waves = loop_waves(np.full(48, 3e-12), drop=16 * 40 + 5)
    result = loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9)
    assert result["locked"] == 0
    assert sorted(result["counts"].tolist())[0] == 15


def test_wrong_division_ratio_breaks_lock():
    time, waves = loop_waves(np.full(48, 3e-12))
    assert loop.lock_analysis(time, waves, VDD, 8, pump_on=0.5e-9)["locked"] == 0


def test_too_short_a_run_fails():
    time, waves = loop_waves(np.full(20, 3e-12), cycles=20)
    with pytest.raises(measure.MeasurementError):
        loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9)


def test_first_error_is_taken_at_the_step():
    errors = np.where(np.arange(48) < 6, 2e-12, np.where(np.arange(48) < 10, 90e-12, 4e-12))
    time, waves = loop_waves(errors)
    result = loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9, step_at=1e-9 + 5.5 * T)
    assert result["step_index"] == 6
    assert result["first_error"] == pytest.approx(90e-12, abs=0.01e-12)
    assert result["locked"] == 1


def test_a_step_inside_the_lock_window_fails():
    time, waves = loop_waves(np.full(48, 3e-12))
    with pytest.raises(measure.MeasurementError):
        loop.lock_analysis(time, waves, VDD, 16, pump_on=0.5e-9, step_at=1e-9 + 30.5 * T)


# ---- REF timing --------------------------------------------------------------------
def test_reference_comes_ahead_of_feedback_by_the_step_and_clears_the_detector():
    fb = 0.77e-9 + T * np.arange(6)
    pulses, pump_on, stop = loop.reference_timing(fb, 100e-12, 20 * T)
    rising = np.array(sorted(rise for rise, _ in pulses))
    for k in range(2, 5):
        assert np.min(np.abs(rising - (fb[k] - 100e-12))) < 1e-15
    extra = [rise for rise, high in pulses if high < T / 2]
    assert len(extra) == 1 and fb[2] < extra[0] < fb[3] - 100e-12
    assert fb[3] < pump_on < fb[4] - 100e-12
    assert stop == pytest.approx(pump_on + 20 * T)
    assert rising[0] >= 0.3e-9


def test_lagging_reference_for_a_negative_step():
    fb = 0.77e-9 + T * np.arange(6)
    pulses, _, _ = loop.reference_timing(fb, -20e-12, 12 * T)
    rising = np.array([rise for rise, high in pulses if high == T / 2])
    assert np.min(np.abs(rising - (fb[3] + 20e-12))) < 1e-15


def test_an_absolute_stop_time_is_kept_and_must_follow_the_pump():
    fb = 0.77e-9 + T * np.arange(6)
    _, pump_on, stop = loop.reference_timing(fb, 100e-12, None, stop=400e-9)
    assert stop == 400e-9 and pump_on < stop
    with pytest.raises(ValueError):
        loop.reference_timing(fb, 100e-12, None, stop=pump_on - 1e-12)


def test_too_few_feedback_edges_fail():
    with pytest.raises(measure.MeasurementError):
        loop.reference_timing(np.array([1e-9, 4.2e-9]), 100e-12, 10 * T)


def test_overlapping_reference_pulses_are_refused():
    with pytest.raises(ValueError):
        loop.reference_source([(1e-9, T / 2), (2e-9, 0.3e-9)], VDD)


def test_reference_pulses_of_half_a_period_must_be_periodic():
    with pytest.raises(ValueError):
        loop.reference_source([(1e-9, T / 2), (1e-9 + T + 1e-12, T / 2)], VDD)


def test_reference_source_crosses_mid_rail_half_an_edge_after_each_rise():
    pulses = loop.periodic(1e-9, 10e-9) + [(1e-9 + 0.6 * T, 0.2 * T)]
    expression = loop.reference_source(pulses, VDD).split("V = ", 1)[1]
    time = np.arange(0, 10e-9, 0.05e-12)
    value = eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time})
    rises = sorted(rise for rise, _ in pulses)
    edges = measure.crossings(time, value, VDD / 2)
    assert np.allclose(edges, np.array(rises) + 15e-12, atol=0.05e-12)
    assert value.max() < VDD * 1.001 and value.min() > -VDD * 0.001
    ten, ninety = (measure.crossings(time, value, VDD * level)[0] for level in (0.1, 0.9))
    assert ninety - ten == pytest.approx(24e-12, abs=0.5e-12)


@pytest.mark.parametrize("anchor", [0.0, 0.2e-9, 0.84e-9, 0.9e-9, 1.7e-9, 3.1e-9, 7.9e-9])
def test_reference_is_low_at_time_zero_whatever_the_train_phase(anchor):
    pulses = loop.periodic(anchor, 12e-9)
    rises = sorted(rise for rise, _ in pulses)
    assert rises[0] >= T / 4 + 50e-12 and rises[0] < T + T / 4 + 50e-12
    assert all(abs((rise - anchor) / T - round((rise - anchor) / T)) < 1e-9 for rise in rises)
    expression = loop.reference_source(pulses, VDD).split("V = ", 1)[1]
    time = np.arange(0, 12e-9, 0.05e-12)
    value = eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time})
    assert np.all(value[time < rises[0] - 40e-12] < 0.01 * VDD)
    assert np.allclose(measure.crossings(time, value, VDD / 2), np.array(rises) + 15e-12, atol=0.05e-12)


def test_a_train_that_rises_at_time_zero_is_refused():
    with pytest.raises(ValueError):
        loop.reference_source([(0.1e-9, T / 2), (0.1e-9 + T, T / 2)], VDD)


# ---- ngspice output ------------------------------------------------------------------
def test_figures_skip_ngspice_statistics():
    text = "Stack = 0 bytes\ntpd   =  2.09e-11 targ=  2.4e-10 trig=  2.2e-10\nlocked = 1\nnote = 5 ohm\n"
    assert spice.figures(text) == {"tpd": 2.09e-11, "locked": 1.0}


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0.2\n1e-12 0.1\n")
    with pytest.raises((spice.SimulationFailed, ValueError)):
        spice.read_wrdata(path, ["a", "b"])
    with pytest.raises(spice.SimulationFailed):
        spice.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_wrdata_with_the_wrong_column_count_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0.2\n1e-12 0.1 0.3\n")
    with pytest.raises(spice.SimulationFailed):
        spice.read_wrdata(path, ["a", "b", "c"])


def test_a_run_short_of_its_stop_time_fails():
    with pytest.raises(spice.SimulationFailed):
        spice.require_stop(np.array([0, 1e-9, 2e-9]), 3e-9)
    spice.require_stop(np.array([0, 1e-9, 3e-9]), 3e-9)


# ---- solver fallback -------------------------------------------------------------------
def fake_setup(tmp_path):
    return loop.Setup(header=tmp_path / "header.spice", cells=[], folder=tmp_path, vdd=VDD)


def fake_runs(monkeypatch, logs):
    """spice.run stand-in: each call writes the next log and fails if it names an error."""
    decks = []

    def run(text, folder, name="run"):
        decks.append(text)
        log = logs[len(decks) - 1]
        (folder / f"{name}.log").write_text(log)
        if "rror" in log:
            raise spice.SimulationFailed(log, cpu=7.0)
        return {}, log, 5.0

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(loop.kitcells, "write", lambda path: path)
    monkeypatch.setattr(loop, "top_level", lambda behavioural: "")
    return decks


def test_no_operating_point_under_klu_reruns_with_the_default_solver(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: The operating point could not be simulated successfully.", "done"])
    setup = fake_setup(tmp_path)
    _, _, cpu = loop.run_deck(setup, "op", stop=0, pulses=[], operating_point=True)
    assert len(decks) == 2 and " klu" in decks[0] and " klu" not in decks[1]
    assert setup.solver_fallbacks == ["op"] and cpu == 12.0


def test_a_failure_after_the_operating_point_is_not_rerun(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: timestep too small; time = 7.8e-09", "done"])
    setup = fake_setup(tmp_path)
    with pytest.raises(spice.SimulationFailed):
        loop.run_deck(setup, "loop", stop=1e-9, pulses=[])
    assert len(decks) == 1 and setup.solver_fallbacks == []


# ---- cycles run ------------------------------------------------------------------------
ANCHOR = 1e-9 + 2 * T
IDLE = ANCHOR + T * np.array([-0.2, 4.5, 9.5])


def cycles_waves(first=-2e-3, second=3e-3, drop=None, cycles=14):
    """Waves of a cycles run: REF 20 ps behind FB for five edges from the third, then 20 ps ahead,
    with the voltage across C1 stepping by FIRST over the first half and SECOND over the second."""
    errors = np.where(np.arange(cycles) < 7, -20e-12, 20e-12)
    time, waves = loop_waves(errors, drop=drop, cycles=cycles)
    waves["rc1"] = np.interp(time, IDLE, [0.31, 0.31 + first, 0.31 + first + second])
    waves["sum"] = np.full_like(time, 0.36)
    waves["supply"] = np.full_like(time, 1e-3)
    return time, waves


def test_cycles_analysis_of_a_known_run():
    time, waves = cycles_waves()
    result = loop.cycles_analysis(time, waves, VDD, 16, IDLE, 10, 40e-12)
    assert result["counts"].tolist() == [16] * 10
    assert result["charges"] == pytest.approx([-80e-15, 120e-15], rel=1e-3)
    assert result["errors"][0] == pytest.approx(-20e-12, abs=0.01e-12)
    assert result["errors"][5] == pytest.approx(20e-12, abs=0.01e-12)
    assert result["power"] == pytest.approx(0.7e-3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (3e-3, 2e-3), (-3e-3, -2e-3)])
def test_cycles_analysis_keeps_the_sign_of_each_half(first, second):
    time, waves = cycles_waves(first, second)
    result = loop.cycles_analysis(time, waves, VDD, 16, IDLE, 10, 40e-12)
    assert result["charges"] == pytest.approx([first * 40e-12, second * 40e-12], rel=1e-3)


def test_cycles_analysis_counts_a_missing_ring_cycle():
    time, waves = cycles_waves(drop=16 * 6 + 3)
    counts = loop.cycles_analysis(time, waves, VDD, 16, IDLE, 10, 40e-12)["counts"]
    assert len(counts) == 10 and sorted(counts.tolist()) == [15] + [16] * 9


def test_cycles_analysis_of_a_short_run_fails():
    time, waves = cycles_waves()
    keep = time < IDLE[-1] - T / 4
    with pytest.raises(measure.MeasurementError):
        loop.cycles_analysis(time[keep], {name: wave[keep] for name, wave in waves.items()}, VDD, 16, IDLE, 10,
                             40e-12)


def test_cycles_analysis_of_a_garbled_or_missing_wave_fails():
    time, waves = cycles_waves()
    with pytest.raises(measure.MeasurementError):
        loop.cycles_analysis(time, waves, VDD, 16, IDLE[::-1], 10, 40e-12)
    waves["rc1"][len(time) // 2] = np.nan
    with pytest.raises(measure.MeasurementError):
        loop.cycles_analysis(time, waves, VDD, 16, IDLE, 10, 40e-12)
    del waves["rc1"]
    with pytest.raises(KeyError):
        loop.cycles_analysis(time, waves, VDD, 16, IDLE, 10, 40e-12)


def test_next_start_steps_by_kvco_from_one_run():
    target = 5e9
    assert loop.next_start([(0.31, target - 2.6e6)], target, 2.6e9) == pytest.approx(0.311, abs=1e-9)
    assert loop.next_start([(0.31, target + 5.2e6)], target, 2.6e9) == pytest.approx(0.308, abs=1e-9)


def test_next_start_takes_the_secant_of_the_last_two_runs_in_either_order():
    target = 5e9
    runs = [(0.30, target - 30e6), (0.32, target + 30e6)]
    assert loop.next_start(runs, target, 1e9) == pytest.approx(0.31, abs=1e-9)
    assert loop.next_start(runs[::-1], target, 1e9) == pytest.approx(0.31, abs=1e-9)


def test_next_start_falls_back_to_kvco_when_the_runs_give_no_rising_slope():
    target = 5e9
    runs = [(0.30, target - 10e6), (0.31, target - 20e6)]
    assert loop.next_start(runs, target, 2e9) == pytest.approx(0.32, abs=1e-9)


@pytest.mark.parametrize("runs, kvco", [([], 2e9), ([(0.31, np.nan)], 2e9), ([(0.31,)], 2e9), ([(0.31, 5e9)], 0.0)])
def test_next_start_refuses_garbled_input(runs, kvco):
    with pytest.raises(measure.MeasurementError):
        loop.next_start(runs, 5e9, kvco)


def reference_wave(timed, anchor, time):
    expression = timed.reference(VDD).split("V = ", 1)[1].replace("v(ref_anchor)", f"({anchor * 1e9!r})")
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time})


def test_cycles_reference_is_behind_then_ahead_after_one_clearing_pulse():
    timed = loop.Cycles(kvco=2.6e9)
    anchor = 11.7e-9
    time = np.arange(0, 45e-9, 0.05e-12)
    value = reference_wave(timed, anchor, time)
    rises = measure.crossings(time, value, VDD / 2)
    assert rises[0] == pytest.approx(anchor - 0.45 * T, abs=0.05e-12)
    expected = anchor + T * np.arange(11) - np.where(np.arange(11) < 5, 0.0, 40e-12)
    assert np.allclose(rises[1:], expected, atol=0.05e-12)
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert falls[0] == pytest.approx(anchor - 0.35 * T, abs=0.05e-12)
    assert value.max() < VDD * 1.001 and value.min() > -VDD * 0.001


def test_parked_cycles_reference_stays_low():
    timed = loop.Cycles(kvco=2.6e9)
    time = np.arange(0, 45e-9, 1e-12)
    assert np.all(np.abs(reference_wave(timed, loop.PARKED_NS * 1e-9, time)) < 1e-6)


def test_lock_step_reference_stays_on_then_steps_ahead_after_one_clearing_pulse():
    timed = loop.LockStep(kvco=2.6e9, lock=6, step=100e-12, after=20e-9)
    anchor = 11.7e-9
    time = np.arange(0, 45e-9, 0.05e-12)
    value = reference_wave(timed, anchor, time)
    rises = measure.crossings(time, value, VDD / 2)
    assert rises[0] == pytest.approx(anchor - 0.45 * T, abs=0.05e-12)
    expected = anchor + T * np.arange(10) - np.where(np.arange(10) < 6, 0.0, 100e-12)
    assert np.allclose(rises[1:11], expected, atol=0.05e-12)
    assert timed.step_time(anchor) == pytest.approx(expected[6], abs=1e-15)
    assert value.max() < VDD * 1.001 and value.min() > -VDD * 0.001
    assert np.max(np.abs(np.diff(value, 2))) < 1e-3 * VDD


@pytest.mark.parametrize("lock, step", [(0, 100e-12), (6, 0.0), (6, T / 3)])
def test_lock_step_refuses_a_run_without_lock_or_with_a_step_out_of_range(lock, step):
    with pytest.raises(ValueError):
        loop.LockStep(kvco=2.6e9, lock=lock, step=step).reference(VDD)


def standin_run(folder, scale, timed=None):
    """A timed run's sources and control around behavioural CLK_OUT and FB at SCALE times the target."""
    setup = loop.Setup(header=folder / "header.spice", cells=[], folder=folder, vdd=VDD, max_step=3.95e-12)
    timed = timed or loop.Cycles(kvco=2.6e9)
    frequency = setup.target_hz * scale
    lines = [
        "cycles run stand-in", "VDD vdd 0 0.7", "Rload vdd 0 700", timed.reference(VDD),
        "Rref ref_source ref_in 200", "Cref ref_in 0 1f", *timed.pump(VDD),
        f"Bclk clk_out 0 V = 0.35 + 0.35 * sin({2 * np.pi * frequency:.12e} * time)",
        f"Bfb fb 0 V = 0.35 + 0.35 * sin({2 * np.pi * frequency / 16:.12e} * (time - 0.37e-9))",
        ".subckt standin vdd", "Vvctrl vctrl 0 0.3", "Vvcp vcp 0 0.36", "xalf vdd standin_alf", ".ends",
        ".subckt standin_alf vdd", "Vrc1 rc1 0 0.3", "Vsum sum 0 0.36", ".ends",
        "xdut vdd standin",
        ".control", *timed.control(setup), ".endc", ".end", "",
    ]
    found, _, _ = spice.run("\n".join(lines), folder, name="standin")
    return found


def test_cycles_run_times_reference_and_pump_from_its_own_start(tmp_path):
    found = standin_run(tmp_path, 1.00001)
    assert "start_retry" not in found
    assert found["start_error_v"] == pytest.approx(5e4 / 2.6e9, rel=0.05)
    anchor = found["ref_anchor_ns"] * 1e-9
    idle = loop.Cycles(kvco=2.6e9).idle_times(anchor)
    assert found["pump_at_ns"] * 1e-9 == pytest.approx(idle[0], abs=1e-15)
    time, waves = loop.read_waves(tmp_path, idle[-1])
    assert time[-1] < idle[-1] + 5e-12
    rises = measure.crossings(time, waves["ref_in"], VDD / 2)
    assert len(rises[rises < idle[0]]) == 1 and rises[0] > 10e-9
    _, errors = measure.phase_errors(rises[rises > idle[0]], measure.crossings(time, waves["fb"], VDD / 2), T)
    assert len(errors) == 10
    assert np.allclose(errors[:5], -20e-12, atol=1e-12) and np.allclose(errors[5:], 20e-12, atol=1e-12)


def test_cycles_run_stops_after_its_start_when_that_is_off(tmp_path):
    found = standin_run(tmp_path, 1.001)
    assert found["start_retry"] == 1
    assert found["start_error_v"] == pytest.approx(5e6 / 2.6e9, rel=0.05)
    assert not (tmp_path / "waves.txt").exists()


def test_lock_step_run_holds_reference_on_feedback_then_steps(tmp_path):
    timed = loop.LockStep(kvco=2.6e9, offset=0.0, lock=6, step=100e-12, after=12 * T)
    found = standin_run(tmp_path, 1.00001, timed)
    assert "start_retry" not in found
    anchor = found["ref_anchor_ns"] * 1e-9
    stop = anchor + timed.finish()
    time, waves = loop.read_waves(tmp_path, stop)
    rises = measure.crossings(time, waves["ref_in"], VDD / 2)
    pump_on = found["pump_at_ns"] * 1e-9
    _, errors = measure.phase_errors(rises[rises > pump_on], measure.crossings(time, waves["fb"], VDD / 2), T)
    assert len(errors) == 18
    assert np.allclose(errors[:6], 0.0, atol=1.5e-12) and np.allclose(errors[6:], 100e-12, atol=1.5e-12)


def test_split_run_ends_at_its_start_and_the_placed_run_repeats_its_timing(tmp_path):
    timed = loop.LockStep(kvco=2.6e9, lock=6, step=100e-12, after=4 * T)
    first = standin_run(tmp_path / "first", 1.00001, dataclasses.replace(timed, split=True))
    assert "start_retry" not in first
    assert not (tmp_path / "first" / "waves.txt").exists()
    placed = dataclasses.replace(timed, placed=(first["ref_anchor_ns"], first["pump_at_ns"]))
    standin_run(tmp_path / "placed", 1.00001, placed)
    anchor = first["ref_anchor_ns"] * 1e-9
    time, waves = loop.read_waves(tmp_path / "placed", anchor + timed.finish())
    rises = measure.crossings(time, waves["ref_in"], VDD / 2)
    assert rises[1] == pytest.approx(anchor, abs=2e-12)
    assert rises[7] == pytest.approx(timed.step_time(anchor), abs=2e-12)


def test_split_run_stops_at_its_start_when_that_is_off(tmp_path):
    timed = loop.LockStep(kvco=2.6e9, split=True)
    found = standin_run(tmp_path, 1.001, timed)
    assert found["start_retry"] == 1
    assert not (tmp_path / "waves.txt").exists()


@pytest.mark.parametrize("aim, retry", [(5e6 / 2.6e9, False), (-5e6 / 2.6e9, True), (0.0, True)])
def test_start_held_off_the_lock_voltage_goes_on_only_near_its_aim(tmp_path, aim, retry):
    found = standin_run(tmp_path, 1.001, loop.Cycles(kvco=2.6e9, aim=aim))
    assert found["start_error_v"] == pytest.approx(5e6 / 2.6e9, rel=0.05)
    assert ("start_retry" in found) == retry

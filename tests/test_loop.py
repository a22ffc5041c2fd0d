# ==============================================================================
#  test_loop.py
#  Lock judgement, REF timing and run checks on known signals
# ==============================================================================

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

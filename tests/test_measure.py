# ==============================================================================
#  test_measure.py
#  Known-answer cases for the waveform measurements
# ==============================================================================

import numpy as np
import pytest

from ulualf import measure

PERIOD = 200e-12


def sine(frequency=5e9, stop=4e-9, points=4001, phase=0.0, jitter_seed=None):
    time = np.linspace(0, stop, points)
    if jitter_seed is not None:
        rng = np.random.default_rng(jitter_seed)
        step = stop / (points - 1)
        time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * step
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + phase)


# ---- crossings ----------------------------------------------------------------
def test_rising_crossings_of_a_sine_land_on_whole_periods():
    time, value = sine()
    edges = measure.crossings(time, value, 0.35, "rise")
    assert np.allclose(edges, PERIOD * np.arange(1, len(edges) + 1), atol=0.05e-12)


def test_falling_crossings_sit_half_a_period_after_rising_ones():
    time, value = sine()
    falling = measure.crossings(time, value, 0.35, "fall")
    assert np.allclose(falling, PERIOD / 2 + PERIOD * np.arange(len(falling)), atol=0.05e-12)


def test_crossing_is_interpolated_between_points():
    edges = measure.crossings([0.0, 1e-12, 2e-12], [0.0, 0.2, 0.6], 0.4)
    assert edges == pytest.approx([1.5e-12], abs=1e-18)


def test_unknown_edge_name_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),          # time does not rise
    ([0.0, 1.0], [0.0, np.nan]),                  # a value is not finite
    ([0.0], [0.0]),                               # one point
    ([0.0, 1.0, 2.0], [0.0, 1.0]),                # lengths differ
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, value, 0.5)


# ---- frequency ----------------------------------------------------------------
def test_frequency_of_an_irregularly_sampled_sine():
    time, value = sine(frequency=4.9e9, jitter_seed=1)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4.9e9, rel=2e-5)


def test_frequency_counts_only_edges_after_the_start():
    time = np.linspace(0, 4e-9, 8001)
    value = np.where(time < 1e-9, 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * time),
                     0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * time))
    assert measure.frequency(time, value, 0.35, start=1.1e-9) == pytest.approx(5e9, rel=1e-4)


def test_frequency_counts_only_edges_before_the_stop():
    time = np.linspace(0, 4e-9, 8001)
    value = np.where(time < 2e-9, 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * time),
                     0.35 + 0.35 * np.sin(2 * np.pi * 2.5e9 * time))
    assert measure.frequency(time, value, 0.35, start=0.1e-9, stop=1.95e-9) == pytest.approx(5e9, rel=1e-4)
    assert measure.frequency(time, value, 0.35, start=2.05e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_with_its_window_too_short_fails():
    time, value = sine(frequency=5e9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, value, 0.35, start=1e-9, stop=1.3e-9)


def test_frequency_without_enough_edges_fails():
    time, value = sine(stop=0.3e-9, points=301)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, value, 0.35)


# ---- phase error ----------------------------------------------------------------
REF = 3.2e-9 * np.arange(1, 11)


def test_late_feedback_gives_a_positive_error():
    times, errors = measure.phase_errors(REF, REF + 7e-12, 3.2e-9)
    assert np.allclose(errors, 7e-12, atol=1e-16)
    assert np.allclose(times, REF)


def test_early_feedback_gives_a_negative_error():
    _, errors = measure.phase_errors(REF, REF - 7e-12, 3.2e-9)
    assert np.allclose(errors, -7e-12, atol=1e-16)


def test_reference_edge_without_a_near_feedback_edge_is_left_out():
    times, errors = measure.phase_errors(REF, REF[:5] + 1e-12, 3.2e-9)
    assert len(errors) == 5


def test_phase_error_without_edges_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], REF, 3.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(REF, REF, 0.0)


# ---- cycle counts ----------------------------------------------------------------
def test_sixteen_ring_edges_in_each_reference_period():
    ring = 0.2e-9 * np.arange(0, 16 * 10) + 0.05e-9
    marks = 3.2e-9 * np.arange(0, 10)
    assert np.all(measure.cycles_between(ring, marks) == 16)


def test_a_missing_ring_edge_shows_in_its_own_period():
    ring = np.delete(0.2e-9 * np.arange(0, 16 * 10) + 0.05e-9, 40)
    counts = measure.cycles_between(ring, 3.2e-9 * np.arange(0, 10))
    assert counts.tolist() == [16, 16, 15, 16, 16, 16, 16, 16, 16]


def test_cycle_count_needs_rising_marks():
    with pytest.raises(measure.MeasurementError):
        measure.cycles_between([1.0], [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.cycles_between([1.0], [2.0, 1.0])


# ---- power ---------------------------------------------------------------------
def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    assert measure.mean_power(time, np.full(101, 2e-3), 0.7) == pytest.approx(1.4e-3, rel=1e-12)


def test_power_of_a_pulse_over_a_window():
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 4e-9])
    current = np.array([0, 0, 1e-3, 1e-3, 0, 0])
    # 1 mA for 1 ns inside a 2 ns window at 0.7 V
    assert measure.mean_power(time, current, 0.7, start=0.5e-9, stop=2.5e-9) == pytest.approx(0.35e-3, rel=1e-4)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, np.ones(11), 0.7, start=0.5e-9, stop=2e-9)


def test_power_with_a_garbled_current_fails():
    time = np.linspace(0, 1e-9, 11)
    current = np.ones(11)
    current[3] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.mean_power(time, current, 0.7)


# ---- bracketing ------------------------------------------------------------------
def test_bracket_meets_the_target_on_a_straight_line():
    # 2.3 GHz/V through 5 GHz at 0.361 V
    line = lambda volts: 5e9 + 2.3e9 * (volts - 0.361)
    assert measure.bracket(0.35, line(0.35), 0.37, line(0.37), 5e9) == pytest.approx(0.361, abs=1e-9)


def test_bracket_gives_the_same_answer_in_either_order():
    first = measure.bracket(0.35, 4.97e9, 0.37, 5.02e9, 5e9)
    second = measure.bracket(0.37, 5.02e9, 0.35, 4.97e9, 5e9)
    assert first == pytest.approx(second, abs=1e-12)
    assert first == pytest.approx(0.35 + 0.02 * 0.03 / 0.05, abs=1e-12)


def test_bracket_refuses_runs_on_one_side():
    with pytest.raises(measure.MeasurementError):
        measure.bracket(0.35, 5.01e9, 0.37, 5.04e9, 5e9)


@pytest.mark.parametrize("values", [
    (0.35, 5e9, 0.37, 5e9, 5e9),
    (0.35, np.nan, 0.37, 5.1e9, 5e9),
])
def test_bracket_refuses_garbled_runs(values):
    with pytest.raises(measure.MeasurementError):
        measure.bracket(*values)


# ---- oscillator fit -----------------------------------------------------------
KNOBS = np.array([0.30, 0.33, 0.35, 0.37, 0.40])


def curve(knobs, centre=0.35):
    offset = np.asarray(knobs) - centre
    return 5e9 + 2.3e9 * offset - 4e9 * offset ** 2


def test_quadratic_fit_recovers_its_coefficients():
    c0, c1, c2, misfit = measure.fit_quadratic(KNOBS, curve(KNOBS), 0.35, 1e6)
    assert c0 == pytest.approx(5e9, rel=1e-9)
    assert c1 == pytest.approx(2.3e9, rel=1e-9)
    assert c2 == pytest.approx(-4e9, rel=1e-9)
    assert misfit < 1.0


def test_quadratic_fit_takes_points_in_any_order():
    order = [3, 0, 4, 1, 2]
    forward = measure.fit_quadratic(KNOBS, curve(KNOBS), 0.35, 1e6)
    shuffled = measure.fit_quadratic(KNOBS[order], curve(KNOBS)[order], 0.35, 1e6)
    assert shuffled[:3] == pytest.approx(forward[:3], rel=1e-9)


def test_quadratic_fit_about_another_centre_moves_c0_and_c1():
    c0, c1, c2, _ = measure.fit_quadratic(KNOBS, curve(KNOBS), 0.33, 1e6)
    assert c0 == pytest.approx(curve(0.33), rel=1e-9)
    assert c1 == pytest.approx(2.3e9 - 2 * 4e9 * (0.33 - 0.35), rel=1e-9)
    assert c2 == pytest.approx(-4e9, rel=1e-9)


def test_quadratic_fit_fails_on_points_it_cannot_follow():
    values = curve(KNOBS)
    values[2] += 50e6
    with pytest.raises(measure.MeasurementError):
        measure.fit_quadratic(KNOBS, values, 0.35, 10e6)


def test_quadratic_fit_needs_four_points_at_three_knobs():
    with pytest.raises(measure.MeasurementError):
        measure.fit_quadratic(KNOBS[:3], curve(KNOBS[:3]), 0.35, 1e6)
    twice = np.array([0.33, 0.33, 0.37, 0.37])
    with pytest.raises(measure.MeasurementError):
        measure.fit_quadratic(twice, curve(twice), 0.35, 1e6)


def test_quadratic_fit_refuses_garbled_points():
    values = curve(KNOBS)
    values[1] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.fit_quadratic(KNOBS, values, 0.35, 1e6)


# ---- step agreement ------------------------------------------------------------
PERIOD_REF = 3.2e-9
STEP = 100e-12


def step_trace(count=100, start=11e-9, first=90e-12, jitter_seed=None):
    times = start + PERIOD_REF * np.arange(count)
    if jitter_seed is not None:
        times = times + np.random.default_rng(jitter_seed).uniform(-2e-12, 2e-12, count)
    return times, first * np.exp(-np.arange(count) / 20.0)


def test_agreement_of_equal_traces_on_different_grids_is_zero():
    times, errors = step_trace()
    model_times, model_errors = step_trace(start=7.3e-9, jitter_seed=3)
    result = measure.step_agreement(times, errors, model_times, model_errors, PERIOD_REF, STEP)
    assert result["share"] == pytest.approx(0.0, abs=1e-12)
    assert result["compared"] == 100


@pytest.mark.parametrize("order", [(7, 30), (30, 7)])
def test_agreement_is_the_largest_gap_over_the_step_in_either_order(order):
    times, errors = step_trace()
    model = errors.copy()
    model[order[0]] += 9e-12
    model[order[1]] -= 18e-12
    result = measure.step_agreement(times, errors, times + 0.5e-9, model, PERIOD_REF, STEP)
    assert result["share"] == pytest.approx(0.18, rel=1e-9)
    assert result["worst_time"] == pytest.approx(times[order[1]])


def test_agreement_catches_a_model_of_the_wrong_sign():
    times, errors = step_trace()
    result = measure.step_agreement(times, errors, times, -errors, PERIOD_REF, STEP)
    assert result["share"] == pytest.approx(1.8, rel=1e-9)


def test_agreement_over_traces_of_unequal_length():
    times, errors = step_trace(count=100)
    model_times, model_errors = step_trace(count=80, start=2e-9)
    errors = errors.copy()
    errors[90] += 40e-12
    errors[50] += 4.5e-12
    result = measure.step_agreement(times, errors, model_times, model_errors, PERIOD_REF, STEP)
    assert result["compared"] == 80
    assert result["share"] == pytest.approx(0.045, rel=1e-9)
    swapped = measure.step_agreement(model_times, model_errors, times, errors, PERIOD_REF, STEP)
    assert swapped["compared"] == 80 and swapped["share"] == pytest.approx(0.045, rel=1e-9)


def test_agreement_stays_aligned_across_a_missing_edge():
    times, errors = step_trace()
    model = errors.copy()
    model[60] += 9e-12
    keep = np.arange(100) != 20
    result = measure.step_agreement(times, errors, times[keep], model[keep], PERIOD_REF, STEP)
    assert result["compared"] == 99
    assert result["share"] == pytest.approx(0.09, rel=1e-9)


@pytest.mark.parametrize("first", [50e-12, 100e-12, 140e-12])
def test_agreement_is_a_share_of_the_step_whatever_the_first_error(first):
    # A loop that moves in the cycle of the step reads a first error far from 100 ps;
    # the row divides by the 100 ps step, never by that error.
    times, errors = step_trace(first=first)
    model = errors.copy()
    model[12] += 10e-12
    result = measure.step_agreement(times, errors, times, model, PERIOD_REF, STEP)
    assert result["share"] == pytest.approx(0.10, rel=1e-9)


@pytest.mark.parametrize("step", [0.0, -100e-12, np.nan, PERIOD_REF])
def test_agreement_refuses_a_step_out_of_range(step):
    times, errors = step_trace()
    with pytest.raises(measure.MeasurementError):
        measure.step_agreement(times, errors, times, errors, PERIOD_REF, step)


def test_agreement_needs_enough_shared_edges():
    times, errors = step_trace()
    with pytest.raises(measure.MeasurementError):
        measure.step_agreement(times, errors, times[:50], errors[:50], PERIOD_REF, STEP, minimum=90)


@pytest.mark.parametrize("garble", ["empty", "nan", "lengths", "falling", "off_grid"])
def test_garbled_or_empty_trace_fails(garble):
    times, errors = step_trace()
    model_times, model_errors = times.copy(), errors.copy()
    if garble == "empty":
        model_times, model_errors = np.array([]), np.array([])
    elif garble == "nan":
        model_errors[10] = np.nan
    elif garble == "lengths":
        model_errors = model_errors[:-1]
    elif garble == "falling":
        model_times[[10, 11]] = model_times[[11, 10]]
    elif garble == "off_grid":
        model_times[10:] += PERIOD_REF / 2
    with pytest.raises(measure.MeasurementError):
        measure.step_agreement(times, errors, model_times, model_errors, PERIOD_REF, STEP)


# ---- residual phase error --------------------------------------------------------
def test_residual_is_the_largest_magnitude_of_the_last_window():
    errors = np.concatenate([[90e-12], np.full(31, 2e-12), [-7e-12]])
    assert measure.residual(errors) == pytest.approx(7e-12, abs=1e-18)
    assert measure.residual(errors[::-1][:32][::-1]) == pytest.approx(7e-12, abs=1e-18)
    assert measure.residual(errors, window=33) == pytest.approx(90e-12, abs=1e-18)


def test_residual_picks_the_worst_in_either_order():
    first = np.concatenate([np.zeros(30), [3e-12, -5e-12]])
    second = np.concatenate([np.zeros(30), [-5e-12, 3e-12]])
    assert measure.residual(first) == measure.residual(second) == pytest.approx(5e-12, abs=1e-18)


@pytest.mark.parametrize("errors", [np.zeros(31), np.concatenate([np.zeros(31), [np.nan]]), np.zeros((4, 8))])
def test_residual_refuses_a_short_or_garbled_trace(errors):
    with pytest.raises(measure.MeasurementError):
        measure.residual(errors)

# ==============================================================================
#  test_oscillator.py
#  Known answers for the oscillator bench's measurements
# ==============================================================================

import numpy as np
import pytest

from ulualf import measure, oscillator

VCTRL = np.linspace(0.21, 0.49, 5)


def ring_wave(frequency, stop, points_per_cycle=50.37, phase=0.3):
    time = np.arange(0, stop, 1 / (points_per_cycle * frequency))
    return time, 0.7 * np.tanh(3 * np.sin(2 * np.pi * frequency * time + phase))


def straight_bands(lows, span=0.3e9):
    return np.array([low + span * (VCTRL - VCTRL[0]) / (VCTRL[-1] - VCTRL[0]) for low in lows])


# ---- crossings and frequency ------------------------------------------------------
def test_cubic_crossings_land_on_the_sine():
    time, wave = ring_wave(4.3e9, 1e-9, phase=0.0)
    rises = oscillator.zero_crossings(time, wave, "rise")
    falls = oscillator.zero_crossings(time, wave, "fall")
    period = 1 / 4.3e9
    assert np.allclose(rises, period * np.arange(1, len(rises) + 1), atol=period * 1e-4)
    assert np.allclose(falls, period * (np.arange(len(falls)) + 0.5), atol=period * 1e-4)


def test_cubic_crossings_beat_the_straight_line():
    time, wave = ring_wave(4.3e9, 1e-9, points_per_cycle=20.3)
    period = 1 / 4.3e9
    truth = (np.arange(1, 4) * 2 * np.pi - 0.3) / (2 * np.pi * 4.3e9)
    cubic = oscillator.zero_crossings(time, wave, "rise")[:3]
    line = measure.crossings(time, wave, 0.0, "rise")[:3]
    assert np.max(np.abs(cubic - truth)) < np.max(np.abs(line - truth))
    assert np.max(np.abs(cubic - truth)) < 1e-3 * period


@pytest.mark.parametrize("frequency", [1.4e9, 8.3e9])
def test_frequency_from_one_whole_period(frequency):
    time, wave = ring_wave(frequency, 2.2 / frequency)
    assert oscillator.ring_frequency(time, wave, 0.6 / frequency) == pytest.approx(frequency, rel=2e-4)


def test_frequency_needs_a_whole_period_after_settling():
    time, wave = ring_wave(4.3e9, 1.4 / 4.3e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ring_frequency(time, wave, 0.6 / 4.3e9)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "edge"])
def test_crossings_refuse_garbled_records(garble):
    time, wave = ring_wave(4.3e9, 1e-9)
    edge = "rise"
    if garble == "nan":
        wave[10] = np.nan
    elif garble == "backwards":
        time[20] = time[19]
    elif garble == "short":
        time, wave = time[:3], wave[:3]
    else:
        edge = "up"
    with pytest.raises(oscillator.OscillatorError):
        oscillator.zero_crossings(time, wave, edge)


# ---- zero-step extrapolation --------------------------------------------------------
def test_zero_step_removes_an_error_in_the_square_of_the_step():
    truth = 4.5906e9
    coarse, fine = truth * (1 + 0.011), truth * (1 + 0.011 / 4)
    assert oscillator.zero_step(coarse, fine) == pytest.approx(truth, rel=1e-9)


def test_zero_step_follows_the_sign_of_the_error():
    truth = 2.0e9
    assert oscillator.zero_step(truth * 0.98, truth * 0.995) == pytest.approx(truth, rel=1e-9)


@pytest.mark.parametrize("coarse, fine", [(np.nan, 4e9), (4e9, -1.0), (4.4e9, 4e9)])
def test_zero_step_refuses_garbled_runs(coarse, fine):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.zero_step(coarse, fine)


# ---- window -----------------------------------------------------------------------
def test_window_points_run_from_vlo_to_vhi():
    assert oscillator.window_points(0.21, 0.49) == pytest.approx([0.21, 0.28, 0.35, 0.42, 0.49])


@pytest.mark.parametrize("vlo, vhi", [(0.49, 0.21), (0.3, 0.3), (np.nan, 0.49)])
def test_window_refuses_an_empty_window(vlo, vhi):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.window_points(vlo, vhi)


# ---- overlap ----------------------------------------------------------------------
def test_overlap_of_neighbouring_bands_over_the_narrower_span():
    # Bands 1.0-1.3 and 1.2-1.6 GHz share 0.1 GHz of a narrower span of 0.3 GHz
    frequency = np.array([[1.0e9, 1.3e9], [1.2e9, 1.6e9]])
    shares, least = oscillator.band_overlap(frequency)
    assert shares == pytest.approx([100 * 0.1 / 0.3])
    assert least == 0


def test_a_gap_between_bands_is_a_negative_overlap():
    frequency = np.array([[1.0e9, 1.3e9], [1.36e9, 1.66e9]])
    shares, _ = oscillator.band_overlap(frequency)
    assert shares == pytest.approx([-20.0])


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_is_found_either_way(order):
    # Overlaps of 0.12 and 0.03 GHz on spans of 0.3 GHz: 40 % and 10 %
    lows = [1.0e9, 1.18e9, 1.45e9][::order] if order == 1 else [1.0e9, 1.27e9, 1.45e9]
    frequency = straight_bands(lows)
    shares, least = oscillator.band_overlap(frequency)
    expected = [40.0, 10.0] if order == 1 else [10.0, 40.0]
    assert shares == pytest.approx(expected)
    assert least == int(np.argmin(expected))


@pytest.mark.parametrize("garble", ["falling", "nan", "one band"])
def test_overlap_refuses_garbled_bands(garble):
    frequency = straight_bands([1.0e9, 1.2e9, 1.4e9])
    if garble == "falling":
        frequency[1] = frequency[1][::-1]
    elif garble == "nan":
        frequency[2, 0] = np.nan
    else:
        frequency = frequency[:1]
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band_overlap(frequency)


# ---- gain against its secant --------------------------------------------------------
def test_a_straight_band_departs_nowhere():
    assert oscillator.gain_deviation(VCTRL, straight_bands([1e9, 2e9])) == pytest.approx([0, 0], abs=1e-9)


def test_gain_departure_from_the_secant_with_its_sign():
    # Segment gains 1, 1, 1 and 2 units: the secant is 1.25, the last segment +60 %
    # and the others -20 %; reversed, the first segment is +60 %.
    rising = np.cumsum([1.0, 1.0, 1.0, 1.0, 2.0]) * 1e8
    falling = np.cumsum([1.0, 2.0, 1.0, 1.0, 1.0]) * 1e8
    flattening = np.cumsum([1.0, 1.0, 0.25, 0.25, 0.25]) * 1e8
    found = oscillator.gain_deviation(VCTRL, np.array([rising, falling, flattening]))
    # The third band: gains 1, 0.25, 0.25, 0.25 over a secant of 0.4375
    assert found == pytest.approx([60.0, 60.0, 100 * (1 / 0.4375 - 1)])
    assert oscillator.gain_deviation(VCTRL, np.array([flattening[::-1] * -1 + 2e9]))[0] == \
        pytest.approx(100 * (1 / 0.4375 - 1))


def test_gain_departure_below_the_secant_is_negative():
    # Gains 0.3, 1.5, 1.2 and 1.0: secant 1, the largest departure -70 % at the first segment
    frequency = np.cumsum([1.0, 0.3, 1.5, 1.2, 1.0]) * 1e8
    assert oscillator.gain_deviation(VCTRL, np.array([frequency, frequency * 1.1])) == pytest.approx([-70.0, -70.0])


@pytest.mark.parametrize("garble", ["falling", "vctrl", "columns", "nan"])
def test_gain_departure_refuses_garbled_curves(garble):
    frequency = straight_bands([1e9, 2e9])
    vctrl = VCTRL.copy()
    if garble == "falling":
        frequency[0] = frequency[0][::-1]
    elif garble == "vctrl":
        vctrl = vctrl[::-1]
    elif garble == "columns":
        frequency = frequency[:, :4]
    else:
        frequency[1, 2] = np.nan
    with pytest.raises(oscillator.OscillatorError):
        oscillator.gain_deviation(vctrl, frequency)


def test_bands_holding_an_output_frequency():
    frequency = np.array([[1.4e9, 1.8e9], [2.3e9, 2.6e9], [4.9e9, 5.4e9], [5.1e9, 5.6e9]])
    assert oscillator.holds_output(frequency).tolist() == [False, True, True, False]


# ---- start from the latched state ----------------------------------------------------
def growing(start, stop=2e-9, frequency=3e9, step=2e-12, level=0.7):
    """Zero until START, then a swing that grows to LEVEL within about one cycle."""
    time = np.arange(0, stop, step)
    envelope = np.clip((time - start) * frequency, 0, 1) * level
    return time, envelope * np.sin(2 * np.pi * frequency * np.clip(time - start, 0, None))


def test_start_time_is_the_first_swing_past_the_level():
    time, wave = growing(0.3e-9)
    found = oscillator.start_time(time, wave, 0.56)
    # The envelope is 0.56 V at 0.8 cycles after the start; the first peak past
    # it comes at 1.25 cycles, with sin at 0.8 / 1.25 of the envelope before that
    assert 0.3e-9 + 0.8 / 3e9 < found < 0.3e-9 + 1.25 / 3e9


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.6e-9), (0.6e-9, 0.2e-9)])
def test_start_times_keep_their_order(first, second):
    early = oscillator.start_time(*growing(first), 0.56)
    late = oscillator.start_time(*growing(second), 0.56)
    assert (early < late) == (first < second)
    assert abs(late - early) == pytest.approx(abs(second - first), abs=20e-12)


def test_a_ring_that_never_swings_has_not_started():
    time = np.arange(0, 2e-9, 2e-12)
    assert oscillator.start_time(time, 0.3 * np.sin(2 * np.pi * 3e9 * time), 0.56) is None


def test_a_ring_that_stops_after_one_swing_has_not_started():
    time = np.arange(0, 2e-9, 2e-12)
    wave = 0.7 * np.exp(-((time - 0.5e-9) / 0.1e-9) ** 2)
    assert oscillator.start_time(time, wave, 0.56) is None


def test_a_start_too_late_for_a_whole_cycle_has_not_started():
    time, wave = growing(1.5e-9, stop=2e-9)
    assert oscillator.start_time(time, wave, 0.56) is None


@pytest.mark.parametrize("garble", ["nan", "level", "swinging"])
def test_start_time_refuses_garbled_records(garble):
    time, wave = growing(0.3e-9)
    level = 0.56
    if garble == "nan":
        wave[40] = np.nan
    elif garble == "level":
        level = -0.56
    else:
        wave[0] = 0.7
    with pytest.raises(oscillator.OscillatorError):
        oscillator.start_time(time, wave, level)

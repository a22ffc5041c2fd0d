# ==============================================================================
#  test_oscillator.py
#  Known answers for the oscillator bench's measurements
# ==============================================================================

import numpy as np
import pytest

from ulualf import measure, oscillator, ripple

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


@pytest.mark.parametrize("frequency", [0.55e9, 1.4e9, 8.3e9])
def test_frequency_from_one_whole_period(frequency):
    time, wave = ring_wave(frequency, 2.2 / frequency)
    assert oscillator.ring_frequency(time, wave) == pytest.approx(frequency, rel=2e-4)


def test_frequency_skips_the_unsettled_first_half_period():
    # A first crossing at once and a first half period 20 % short, as from the .ic
    # phases, then the ring's own: crossings at 0.016, 0.416, 0.916, 1.416 and 1.916 cycles
    frequency = 2e9
    time = np.arange(0, 2.2 / frequency, 1 / (50.37 * frequency))
    turn = 0.416 / frequency
    cycles = np.where(time < turn, 0.48 + 1.25 * frequency * time, 1.0 + frequency * (time - turn))
    wave = np.sin(2 * np.pi * cycles)
    assert oscillator.ring_frequency(time, wave) == pytest.approx(frequency, rel=2e-4)
    assert oscillator.ring_frequency(time, wave, settled=0) != pytest.approx(frequency, rel=1e-2)


def test_frequency_needs_a_whole_period_after_settling():
    time, wave = ring_wave(4.3e9, 1.4 / 4.3e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ring_frequency(time, wave)


# ---- run length ---------------------------------------------------------------------
def test_a_run_holding_the_period_keeps_its_length():
    edges = np.array([0.01, 0.5, 1.0, 1.5]) * 1e-9
    assert oscillator.run_length(edges, 1.6e-9) == 1.6e-9


def test_a_short_run_is_extended_to_the_missing_crossings():
    # Second crossing at 0.635 ns with a first half period of 0.628 ns: two more
    # crossings fall due 2 x 0.628 ns later, with the margin
    edges = np.array([6.8e-12, 635.2e-12])
    expected = 635.2e-12 + 2 * 628.4e-12 * oscillator.ESTIMATE_MARGIN
    assert oscillator.run_length(edges, 1.28e-9) == pytest.approx(expected, rel=1e-9)
    # A ring 19 % slower than its first half period said has made its fourth crossing by then
    assert expected > 635.2e-12 + 2 * 628.4e-12 * 1.19


@pytest.mark.parametrize("edges", [[], [0.2e-9]])
def test_a_ring_that_has_not_crossed_twice_gets_a_longer_run(edges):
    assert oscillator.run_length(edges, 1e-9) == pytest.approx(oscillator.EXTEND * 1e-9)


def test_an_extension_always_lengthens_the_run():
    edges = np.array([0.1e-9, 0.99e-9, 1.0e-9])
    assert oscillator.run_length(edges, 1e-9) > 1e-9


@pytest.mark.parametrize("edges, stop", [([0.5e-9, 0.3e-9], 1e-9), ([0.2e-9, np.nan], 1e-9),
                                         ([0.2e-9, 1.5e-9], 1e-9), ([0.2e-9], 0.0)])
def test_run_length_refuses_garbled_crossings(edges, stop):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.run_length(edges, stop)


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


# ---- supply pushing -----------------------------------------------------------------
def test_pushing_from_known_frequencies():
    # 4.93 and 5.07 GHz at 0.693 and 0.707 V: 10 MHz/mV
    assert oscillator.pushing([0.693, 0.707], [4.93e9, 5.07e9]) == pytest.approx(10e9, rel=1e-9)
    # A middle run off the line moves the slope of three runs not at all
    assert oscillator.pushing([0.693, 0.7, 0.707], [4.93e9, 5.01e9, 5.07e9]) == pytest.approx(10e9, rel=1e-9)


@pytest.mark.parametrize("supplies, frequencies", [([0.7], [5e9]), ([0.693, 0.707], [5e9]),
                                                   ([0.693, np.nan], [4.9e9, 5.1e9]),
                                                   ([0.707, 0.693], [4.9e9, 5.1e9]),
                                                   ([0.693, 0.707], [4.9e9, -5.1e9])])
def test_pushing_refuses_garbled_runs(supplies, frequencies):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.pushing(supplies, frequencies)


def searched_bands(step=1.12, span=1.25, lowest=1.5e9):
    lows = lowest * step ** np.arange(16)
    return np.array([low * (1 + (span - 1) * (VCTRL - VCTRL[0]) / (VCTRL[-1] - VCTRL[0])) for low in lows])


@pytest.mark.parametrize("target", [2.0e9, 3.3e9, 4.3e9, 7.7e9])
def test_band_search_ends_in_a_band_that_holds_the_target(target):
    frequency = searched_bands()
    band = oscillator.search_band(VCTRL, frequency, target)
    assert frequency[band, 0] <= target <= frequency[band, -1]


def test_band_search_follows_the_rule_where_two_bands_hold_the_target():
    # Bands 9 and 10 both hold 5 GHz; the search visits 8 (high), 12 (low),
    # then 10 (inside) and stops there
    frequency = searched_bands()
    assert frequency[9, 0] <= 5e9 <= frequency[9, -1] and frequency[10, 0] <= 5e9 <= frequency[10, -1]
    assert frequency[8, -1] < 5e9 < frequency[12, 0]
    assert oscillator.search_band(VCTRL, frequency, 5e9) == 10


def test_band_search_runs_off_the_top():
    assert oscillator.search_band(VCTRL, searched_bands(lowest=0.5e9), 5e9) is None


def test_lock_point_on_a_curved_band():
    # f = 4 GHz + 6 GHz/V (v - 0.21) + 5 GHz/V^2 (v - 0.21)^2 meets 5 GHz at v = 0.21 + x,
    # 5 x^2 + 6 x - 1 = 0
    curve = 4e9 + 6e9 * (VCTRL - 0.21) + 5e9 * (VCTRL - 0.21) ** 2
    x = (-6 + np.sqrt(36 + 20)) / 10
    vctrl, gain = oscillator.lock_point(VCTRL, curve, 5e9)
    assert vctrl == pytest.approx(0.21 + x, abs=1e-9)
    assert gain == pytest.approx(6e9 + 10e9 * x, rel=1e-6)


@pytest.mark.parametrize("garble", ["outside", "falling", "nan"])
def test_lock_point_refuses_garbled_bands(garble):
    curve = 4.8e9 + 1e9 * (VCTRL - 0.21)
    if garble == "outside":
        curve = curve - 1e9
    elif garble == "falling":
        curve[2] = curve[0]
    else:
        curve[1] = np.nan
    with pytest.raises(oscillator.OscillatorError):
        oscillator.lock_point(VCTRL, curve, 5e9)


# ---- supply ripple --------------------------------------------------------------------
def test_ripple_limit_without_a_loop():
    # H = 0: 1 mV peak at 1 MHz with 10 MHz/mV swings the phase by 10 rad peak,
    # 7.07 rad rms, 225 ps rms at 5 GHz
    offsets = np.array([1e6])
    spare = 225.079e-12
    allowed = oscillator.ripple_limit(offsets, 10e9, np.zeros(1), 0.0, limit=spare)
    assert allowed[0] == pytest.approx(1e-3, rel=1e-5)


def test_ripple_limit_on_a_first_order_loop():
    # H = 1 / (1 + s / wc) passes s / (s + wc): |1 - H| = f / sqrt(f^2 + fc^2), so the
    # limit is the open loop's times sqrt(f^2 + fc^2) / f, and flat below fc
    fc = 9e6
    offsets = np.logspace(4, 8, 9)
    response = 1 / (1 + 1j * offsets / fc)
    rj, limit, push = 3e-12, 5e-12, 10e9
    allowed = oscillator.ripple_limit(offsets, push, response, rj, limit)
    expected = np.sqrt(2) * 2 * np.pi * 5e9 * 4e-12 * np.sqrt(offsets ** 2 + fc ** 2) / push
    assert allowed == pytest.approx(expected, rel=1e-9)


def test_random_jitter_leaves_less_room_for_ripple():
    offsets = np.array([1e6, 1e7])
    response = np.full(2, 0.5 + 0.2j)
    quiet = oscillator.ripple_limit(offsets, 10e9, response, 0.0)
    noisy = oscillator.ripple_limit(offsets, 10e9, response, 3e-12)
    assert noisy == pytest.approx(quiet * 0.8, rel=1e-9)


@pytest.mark.parametrize("garble", ["push", "rj", "shape", "offset", "nan"])
def test_ripple_limit_refuses_garbled_inputs(garble):
    offsets, response, push, rj = np.array([1e6, 1e7]), np.array([0.9, 0.1]), 10e9, 3e-12
    if garble == "push":
        push = 0.0
    elif garble == "rj":
        rj = 5e-12
    elif garble == "shape":
        response = response[:1]
    elif garble == "offset":
        offsets = np.array([0.0, 1e7])
    else:
        response = np.array([0.9, np.nan])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ripple_limit(offsets, push, response, rj)


MODEL_FIGURES = {"fit_alf_a0": 3000.0, "fit_alf_gbw_hz": 600e6, "fit_alf_p2_hz": 2e9, "fit_alf_rp": 2000.0,
                 "fit_alf_cp": 1e-12, "fit_alf_r1": 4900.0, "fit_alf_c1": 40e-12, "icp_n16_ua": 64.0,
                 "kvco_n16_ghz_per_v": 2.34, "bw_n16_lock_mhz": 9.0}


def test_the_model_loop_passes_the_ripple_above_its_bandwidth():
    loop = ripple.loop_from_figures(MODEL_FIGURES)
    response = ripple.closed_loop(loop, [1e4, 1e8])
    assert abs(1 - response[0]) < 1e-2
    assert 0.9 < abs(1 - response[1]) < 1.2


@pytest.mark.parametrize("garble", ["missing", "nan", "negative"])
def test_the_model_loop_refuses_missing_or_garbled_figures(garble):
    figures = dict(MODEL_FIGURES)
    if garble == "missing":
        del figures["fit_alf_c1"]
    elif garble == "nan":
        figures["kvco_n16_ghz_per_v"] = np.nan
    else:
        figures["icp_n16_ua"] = -64.0
    with pytest.raises(ripple.RippleError):
        ripple.loop_from_figures(figures)


def test_a_corner_without_pushing_has_no_ripple_limit():
    with pytest.raises(ripple.RippleError):
        ripple.corner_limits({"pushing_measured": 0}, MODEL_FIGURES, 3e-12, 5e-12)


def test_a_missing_log_is_an_error(tmp_path):
    with pytest.raises(ripple.RippleError):
        ripple.read_log([tmp_path], "oscillator", "tt")
    (tmp_path / "oscillator" / "tt").mkdir(parents=True)
    (tmp_path / "oscillator" / "tt" / "command.log").write_text("band 10: no figures here\n")
    with pytest.raises(ripple.RippleError):
        ripple.read_log([tmp_path], "oscillator", "tt")

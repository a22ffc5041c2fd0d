# ==============================================================================
#  test_model.py
#  Loop figures, phase reading and deck checks of the lean model
# ==============================================================================

import dataclasses
import shutil

import numpy as np
import pytest

import standin
from ulualf import fits as block_fits
from ulualf import measure, model, spice

T = model.REFERENCE_PERIOD


# ---- bandwidth and peaking ------------------------------------------------------
def second_order(fn, zeta, frequencies):
    s = 2j * np.pi * frequencies
    wn = 2 * np.pi * fn
    return wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def known_bandwidth(fn, zeta):
    return fn * np.sqrt(1 - 2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))


@pytest.mark.parametrize("fn, zeta", [(5e6, 0.4), (10e6, 0.4), (5e6, 0.3)])
def test_second_order_bandwidth_and_peaking(fn, zeta):
    frequencies = np.logspace(4, 9, 4000)
    bandwidth, peaking = model.bandwidth_and_peaking(frequencies, 8 * second_order(fn, zeta, frequencies))
    assert bandwidth == pytest.approx(known_bandwidth(fn, zeta), rel=2e-3)
    assert peaking == pytest.approx(-20 * np.log10(2 * zeta * np.sqrt(1 - zeta ** 2)), abs=0.01)


def test_a_flat_response_has_no_peaking():
    frequencies = np.logspace(4, 9, 2000)
    _, peaking = model.bandwidth_and_peaking(frequencies, second_order(5e6, 1.0, frequencies))
    assert peaking == 0.0


def test_the_highest_peak_counts_in_either_order():
    frequencies = np.logspace(4, 9, 3000)
    low = second_order(3e6, 0.2, frequencies)
    high = second_order(30e6, 0.3, frequencies)
    for response in (low * (0.3 + 0.7 * high), high * (0.3 + 0.7 * low)):
        _, peaking = model.bandwidth_and_peaking(frequencies, response)
        assert peaking > 1.0


@pytest.mark.parametrize("response", [
    np.ones(100),
    np.concatenate([np.ones(50), np.full(50, np.nan)]),
    np.ones(99),
])
def test_a_response_without_a_corner_or_garbled_fails(response):
    with pytest.raises(measure.MeasurementError):
        model.bandwidth_and_peaking(np.logspace(4, 9, 100), response)


# ---- linearised loop ------------------------------------------------------------
def ideal_alf(r1=4.9e3, c1=40e-12):
    return {"rp": 1e-3, "cp": 1e-18, "r1": r1, "c1": c1, "a0": 1e9, "gbw_hz": 1e18, "p2_hz": 1e18, "vref_v": 0.35}


def test_filter_matches_the_block_fit_with_opposite_current():
    frequencies = np.logspace(4, 9, 50)
    alf = {"rp": 2e3, "cp": 1e-12, "r1": 4.9e3, "c1": 40e-12, "a0": 2000, "gbw_hz": 800e6, "p2_hz": 2e9}
    ours = model.filter_impedance(alf, frequencies)
    theirs = block_fits.filter_impedance(frequencies, alf["a0"], alf["gbw_hz"], alf["p2_hz"],
                                         alf["rp"], alf["cp"], alf["r1"], alf["c1"])
    assert np.allclose(ours, -theirs, rtol=1e-9)


def test_ideal_filter_is_r1_in_series_with_c1():
    frequencies = np.array([1e5, 1e6, 1e7])
    expected = 4.9e3 + 1 / (2j * np.pi * frequencies * 40e-12)
    assert np.allclose(model.filter_impedance(ideal_alf(), frequencies), expected, rtol=1e-6)


@pytest.mark.parametrize("n", [8, 16])
def test_type_two_loop_bandwidth(n):
    fits = standin.fits()
    fits["alf"] = ideal_alf()
    surface = model.linear_oscillator(5e9, 0.35, 2.5e9)
    result = model.loop_response(fits, surface, band=8, code=32, vlock=0.35, n=n)
    wn = np.sqrt(64e-6 * 2.5e9 / (n * 40e-12))
    zeta = 4.9e3 * 40e-12 * wn / 2
    a = 1 + 2 * zeta ** 2
    expected = wn * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert result["kvco"] == pytest.approx(2.5e9, rel=1e-6)
    assert result["icp"] == pytest.approx(64e-6)
    assert result["bandwidth"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("scale", [0.73, 1.34])
def test_loop_gain_scaled_on_kvco_moves_the_bandwidth(scale):
    fits = standin.fits()
    fits["alf"] = ideal_alf()
    surface = model.linear_oscillator(5e9, 0.35, 2.5e9)
    trimmed = model.loop_response(fits, surface, band=8, code=32, vlock=0.35, n=16)
    result = model.loop_response(fits, surface, band=8, code=32, vlock=0.35, n=16, kvco_scale=scale)
    wn = np.sqrt(64e-6 * scale * 2.5e9 / (16 * 40e-12))
    zeta = 4.9e3 * 40e-12 * wn / 2
    a = 1 + 2 * zeta ** 2
    assert result["kvco"] == pytest.approx(scale * 2.5e9, rel=1e-6)
    assert result["bandwidth"] == pytest.approx(wn * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi), rel=5e-3)
    assert (result["bandwidth"] > 1.1 * trimmed["bandwidth"]) == (scale > 1)


@pytest.mark.parametrize("scale", [0.0, -1.34, float("nan")])
def test_loop_gain_scale_must_be_positive(scale):
    fits = standin.fits()
    surface = model.linear_oscillator(5e9, 0.35, 2.5e9)
    with pytest.raises(measure.MeasurementError):
        model.loop_response(fits, surface, band=8, code=32, vlock=0.35, n=16, kvco_scale=scale)


def test_surface_follows_the_fit_inside_and_its_end_slope_outside():
    fits = standin.fits()
    surface = model.oscillator(fits)
    ring = fits["ring"]["surface"]
    vctrl = np.array([0.21, 0.30, 0.35, 0.42, 0.49])
    for band in (0, 8, 15):
        vband = fits["band_dac"]["vband_v"][band]
        expected = block_fits.ring_frequency(ring, vctrl, vband)
        assert np.allclose(model.frequency(surface, vctrl, vband), expected, rtol=1e-9)
        end = model.slope(surface, 0.49 - 1e-3, vband)
        beyond = model.frequency(surface, 0.60, vband)[0] - model.frequency(surface, 0.49, vband)[0]
        assert beyond == pytest.approx(end * 0.11, rel=0.02)


def test_kvco_scale_scales_the_slope_only():
    fits = standin.fits()
    vband = fits["band_dac"]["vband_v"][8]
    plain, doubled = model.oscillator(fits), model.oscillator(fits, kvco_scale=2.0)
    assert model.slope(doubled, 0.3, vband) == pytest.approx(2 * model.slope(plain, 0.3, vband), rel=1e-6)
    assert model.frequency(doubled, 0.35, vband)[0] == pytest.approx(model.frequency(plain, 0.35, vband)[0])


def test_surface_with_falling_band_levels_is_refused():
    fits = standin.fits()
    fits["ring"]["surface"]["vband_v"][5] = 0.1
    with pytest.raises(model.ModelError):
        model.oscillator(fits)


# ---- phase error ----------------------------------------------------------------
def ramp(delay, n=16, rate=5e9, stop=40e-9):
    """Phase in cycles whose whole cycles 1 + N j fall DELAY after the REF edges j T."""
    time = np.arange(0, stop, 7e-12)
    cycles = 1 + rate * (time - delay)
    return time, cycles, np.full_like(time, rate), T * np.arange(1, int(stop / T))


@pytest.mark.parametrize("delay", [30e-12, -30e-12, 75e-12])
def test_phase_error_of_a_known_ramp(delay):
    time, cycles, hertz, edges = ramp(delay)
    errors = model.phase_errors(time, cycles, hertz, edges, 16, 1)
    assert np.allclose(errors, delay, atol=1e-15)


def test_phase_error_folds_to_the_nearest_feedback_edge():
    time, cycles, hertz, edges = ramp(T - 50e-12)
    errors = model.phase_errors(time, cycles, hertz, edges, 16, 1)
    assert np.allclose(errors, -50e-12, atol=1e-15)


def test_alignment_is_read_from_feedback_edges():
    time, cycles, _, _ = ramp(0.0)
    fb_edges = (1 + 16 * np.arange(1, 10) - 1) / 5e9 + 4e-12
    assert model.alignment(fb_edges, time, cycles, 16) == 1
    assert model.alignment(fb_edges + 3 / 5e9, time, cycles, 16) == 4


def test_alignment_that_moves_fails():
    time, cycles, _, _ = ramp(0.0)
    fb_edges = np.concatenate([16 * np.arange(1, 6), 16 * np.arange(6, 11) + 5]) / 5e9
    with pytest.raises(measure.MeasurementError):
        model.alignment(fb_edges, time, cycles, 16)


def test_phase_error_outside_the_run_fails():
    time, cycles, hertz, _ = ramp(0.0)
    with pytest.raises(measure.MeasurementError):
        model.phase_errors(time, cycles, hertz, np.array([time[-1] + T]), 16, 1)


# ---- settling time --------------------------------------------------------------
def trace(late_error, count=200):
    times = T * np.arange(count)
    errors = 200e-12 * np.exp(-np.arange(count) / 10.0)
    errors[120] = late_error
    return times, errors


@pytest.mark.parametrize("late_error", [25e-12, -25e-12])
def test_settling_time_is_after_the_last_excursion(late_error):
    times, errors = trace(late_error)
    assert model.settling_time(times, errors) == pytest.approx(times[121])


def test_settling_time_without_a_late_excursion():
    times, errors = trace(1e-12)
    first = int(np.ceil(10 * np.log(200 / 20)))
    assert model.settling_time(times, errors) == pytest.approx(times[first])


def test_a_trace_that_ends_outside_fails():
    times, errors = trace(1e-12)
    errors[-1] = 30e-12
    with pytest.raises(measure.MeasurementError):
        model.settling_time(times, errors)


def test_a_short_settled_tail_fails():
    times, errors = trace(1e-12)
    errors[-20] = -30e-12
    with pytest.raises(measure.MeasurementError):
        model.settling_time(times, errors)


def test_garbled_trace_fails():
    times, errors = trace(1e-12)
    errors[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        model.settling_time(times, errors)


# ---- files ----------------------------------------------------------------------
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        model.read_raw(tmp_path / "waves.raw")


def test_short_raw_file_fails(tmp_path):
    header = "Title: x\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n" \
             "\t0\ttime\ttime\n\t1\tv(phase)\tvoltage\nBinary:\n"
    path = tmp_path / "waves.raw"
    path.write_bytes(header.encode() + np.arange(5, dtype="<f8").tobytes())
    with pytest.raises(spice.SimulationFailed):
        model.read_raw(path)
    path.write_bytes(header.encode() + np.arange(6, dtype="<f8").tobytes())
    assert np.allclose(model.read_raw(path)["phase"], [1, 3, 5])


def test_unknown_digital_level_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("0.0 0s 1s\n1e-9 Us 1s\n")
    with pytest.raises(spice.SimulationFailed):
        model.read_events(path, ["fb", "pre"])
    path.write_text("0.0 0s 1s\n1e-9 1s 1s\n2e-9 1s 0s\n")
    events = model.read_events(path, ["fb", "pre"])
    assert model.rising(events, "fb").tolist() == [1e-9]
    assert model.level_at(events, "pre", 1.5e-9) == 1 and model.level_at(events, "pre", 2.5e-9) == 0


def test_register_writes_are_sampled_on_their_own_edges():
    case = model.Case(n=8, band=5, code=40, stop=200e-9)
    writes = model.register_writes(case)
    assert [address for _, address, _ in writes] == [model.DIVIDER, model.BAND, model.CODE, model.CTRL]
    assert writes[-1][2] == model.ENABLE | model.START | model.BAND_OVERRIDE | model.CODE_OVERRIDE
    rows = model.bus_vectors(case).splitlines()
    times = [float(row.split()[0]) for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert all(len(row.split()) == 1 + len(model.BUS) for row in rows)


def test_the_final_ratio_follows_the_last_accepted_divider_write():
    case = model.Case(n=16, stop=20e-6, writes=[(2300, model.DIVIDER, 3), (2320, model.DIVIDER, 9)])
    assert model.final_ratio(case) == 8
    case.writes.append((5000, model.DIVIDER, 7))
    assert model.final_ratio(case) == 7
    case.writes.append((5100, model.DIVIDER, 12))
    assert model.final_ratio(case) == 7


def test_the_maximum_step_of_a_case_reaches_its_deck(tmp_path):
    case = model.Case(n=16, logic=False, band=9, code=32, pump_on=20e-9, first_reference=3e-9, stop=100e-9,
                      surface=model.linear_oscillator(5e9, 0.35, 2.3e9))
    fits = {"corner": "tt", "vdd": 0.7, "ring": {"cin_f": 20e-15},
            "band_dac": {"vband_v": [0.3 + 0.02 * band for band in range(16)], "tau_fast_s": 8e-9,
                         "tau_slow_s": 300e-9},
            "cp": {"icp_a_per_code": 2e-6, "icp_offset_a": 0.0},
            "alf": {"rp": 2e3, "cp": 1e-12, "r1": 4.9e3, "c1": 40e-12, "a0": 2000.0, "gbw_hz": 800e6,
                    "p2_hz": 2e9, "vref_v": 0.35},
            "bias": {"vlo": 0.21, "vmid": 0.35, "vhi": 0.49, "vpa": 0.252, "vpb": 0.448, "preset_ohm": 350.0},
            "pfd": {"reset_delay_s": 40e-12}}
    assert f"1.000000e-07 0 {model.MAX_STEP:g}\n" in model.deck(fits, case, tmp_path)
    case.max_step = 200e-12
    assert "1.000000e-07 0 2e-10\n" in model.deck(fits, case, tmp_path)


def test_an_odd_division_ratio_is_refused():
    with pytest.raises(model.ModelError):
        model.Case(n=9).ratio


# ---- a short run of the loop ------------------------------------------------------
def step_run(tmp_path, **options):
    if shutil.which("ngspice") is None or not (model.BUILD / "osdi" / "ulualf_model.osdi").is_file():
        pytest.fail("ngspice or build/osdi/ulualf_model.osdi is missing: run make build")
    fits = standin.fits()
    return model.step_response(fits, model.oscillator(fits), tmp_path, band=9, code=32, ratio=8,
                               **dict(dict(phase_step=100e-12, stop=70e-9, pump_on=20e-9), **options))


def test_reference_ahead_of_feedback_is_pulled_in(tmp_path):
    result = step_run(tmp_path)
    errors = result["errors"]
    assert errors[0] == pytest.approx(100e-12, abs=3e-12)
    assert 0 < errors[5] < 0.5 * errors[0]
    assert np.all(result["times"] > 20e-9)
    assert result["times"][0] == pytest.approx(20e-9 + T / 2 - 100e-12, abs=1e-12)


def test_reference_held_on_feedback_then_stepped_is_pulled_in(tmp_path):
    fb_delay = 0.2 * T
    result = step_run(tmp_path, stop=80e-9, fb_delay=fb_delay, lock_cycles=6)
    times, errors = result["times"], result["errors"]
    assert times[0] == pytest.approx(20e-9 + fb_delay, abs=1e-12)
    assert np.all(np.abs(errors[:6]) < 2e-12)
    assert result["step_time"] == pytest.approx(20e-9 + fb_delay + 6 * T - 100e-12, abs=1e-12)
    assert times[6] == pytest.approx(result["step_time"], abs=1e-12)
    assert errors[6] == pytest.approx(100e-12, abs=3e-12)
    assert 0 < errors[11] < 0.5 * errors[6]


def test_the_step_starts_from_the_surface_own_lock_point(tmp_path):
    fits = standin.fits()
    surface = model.oscillator(fits)
    vband = fits["band_dac"]["vband_v"][9]
    result = step_run(tmp_path, stop=45e-9, fb_delay=0.2 * T, lock_cycles=6)
    assert result["vlock"] == pytest.approx(model.lock_point(surface, vband, 5e9), abs=1e-9)
    assert model.frequency(surface, result["vlock"], vband)[0] == pytest.approx(5e9, rel=1e-9)
    assert result["kvco"] == pytest.approx(model.slope(surface, result["vlock"], vband), rel=1e-9)
    deck = (tmp_path / "step.sp").read_text() if (tmp_path / "step.sp").is_file() else ""
    assert f"v(vctrl)={result['vlock']:.6f}" in deck


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_start_above_the_lock_voltage_runs_fast_until_the_loop_pulls_it_in(tmp_path, offset):
    result = step_run(tmp_path, stop=80e-9, fb_delay=0.2 * T, lock_cycles=6, start_offset=offset)
    drift = np.diff(result["errors"][:3])
    # A free-running FB would move by the offset's share of the rate over two
    # reference cycles; the loop takes back part of it in those cycles.
    free = abs(offset) * result["kvco"] / 5e9 * 2 * T
    assert np.all(np.sign(drift) == -np.sign(offset))
    assert 0.375 * free < abs(drift.sum()) < 0.667 * free


# ---- lock point of the surface -----------------------------------------------------
def test_lock_point_of_a_straight_line():
    line = model.linear_oscillator(5e9, 0.35, 2.5e9, low=0.2, high=0.5)
    assert model.lock_point(line, 0.0, 5.1e9) == pytest.approx(0.39, abs=1e-9)
    assert model.lock_point(line, 0.0, 5e9) == pytest.approx(0.35, abs=1e-9)


def test_lock_point_of_a_curved_band_between_two_levels():
    # f = 4 GHz + 6 GHz/V u + 4 GHz/V^2 u^2 in one band and 1 GHz higher in the next;
    # halfway between their levels the frequency is the mean of the two.
    bands = [{"vband": 0.3, "coefficients": [4e9, 6e9, 4e9]}, {"vband": 0.4, "coefficients": [5e9, 6e9, 4e9]}]
    surface = {"centre": 0.3, "low": 0.2, "high": 0.5, "bands": bands}
    vctrl = model.lock_point(surface, 0.35, 5e9)
    u = vctrl - 0.3
    assert 4.5e9 + 6e9 * u + 4e9 * u ** 2 == pytest.approx(5e9, rel=1e-10)
    assert u == pytest.approx((-6 + np.sqrt(36 + 16 * 0.5)) / 8, abs=1e-9)


@pytest.mark.parametrize("surface", [
    {"centre": 0.35, "low": 0.2, "high": 0.5, "bands": [{"vband": 0.0, "coefficients": [6e9, 2.5e9]}]},
    {"centre": 0.35, "low": 0.2, "high": 0.5, "bands": [{"vband": 0.0, "coefficients": [5e9, 0.0, -2e11]}]},
    {"centre": 0.35, "low": 0.2, "high": 0.5, "bands": [{"vband": 0.0, "coefficients": [4.9e9, 0.0, 2e11]}]},
    {"centre": 0.35, "low": 0.5, "high": 0.2, "bands": [{"vband": 0.0, "coefficients": [5e9, 2.5e9]}]},
    {"centre": 0.35, "low": 0.2, "high": np.nan, "bands": [{"vband": 0.0, "coefficients": [5e9, 2.5e9]}]},
    {"centre": 0.35, "low": 0.2, "high": 0.5, "bands": [{"vband": 0.0, "coefficients": [np.nan, 2.5e9]}]},
])
def test_lock_point_refuses_a_surface_that_misses_the_target_or_meets_it_twice(surface):
    with pytest.raises(model.ModelError):
        model.lock_point(surface, 0.0, 5e9)


def test_the_step_refuses_a_band_outside_the_dac_fit(tmp_path):
    fits = standin.fits()
    with pytest.raises(model.ModelError):
        model.step_response(fits, model.oscillator(fits), tmp_path, band=16, code=32, ratio=8, phase_step=100e-12,
                            stop=80e-9, pump_on=20e-9)


def test_stepped_reference_edges_and_source():
    case = model.Case(n=16, logic=False, band=9, code=32, stop=30e-9, pump_on=5e-9, first_reference=1.6e-9,
                      advance_from=4, advance=100e-12)
    edges = model.reference_edges(case)
    assert np.allclose(np.diff(edges)[:3], T) and np.diff(edges)[3] == pytest.approx(T - 100e-12)
    lines = model.reference_lines(case, 0.7)
    points = np.array([[float(x) for x in line[1:].split()] for line in lines[1:-1]])
    assert np.all(np.diff(points[:, 0]) > 0)
    rises = points[2::4, 0] - model.REF_EDGE / 2
    assert np.allclose(rises, edges, atol=1e-15)


@pytest.mark.parametrize("advance_from, advance", [(0, 100e-12), (4, 0.0), (4, T / 3)])
def test_a_reference_step_out_of_range_is_refused(advance_from, advance):
    case = model.Case(n=16, logic=False, band=9, code=32, stop=30e-9, pump_on=5e-9, advance_from=advance_from,
                      advance=advance)
    with pytest.raises(model.ModelError):
        model.reference_lines(case, 0.7)


def pwl_points(lines):
    numbers = " ".join(line.lstrip("+").replace("Vvref vref 0 PWL(", "").replace(")", "") for line in lines).split()
    return np.array([float(x) for x in numbers]).reshape(-1, 2)


def test_vref_is_held_without_the_enable_fit_and_moved_after_pump_on_with_it():
    case = model.Case(n=16, logic=False, band=9, code=32, stop=30e-9, pump_on=5e-9)
    assert model.vref_lines(0.367, case) == ["Vvref vref 0 0.367000"]
    moved = dataclasses.replace(case, vref_on_enable={"after_s": [0.0, 1e-9, 20e-9], "vref_step_v": [0.0, 9e-3, -1e-4]})
    points = pwl_points(model.vref_lines(0.367, moved))
    assert np.allclose(points[:, 0], [0.0, 5e-9, 6e-9, 25e-9])
    assert np.allclose(points[:, 1], [0.367, 0.367, 0.376, 0.3669])


@pytest.mark.parametrize("enable", [{"after_s": [1e-9, 2e-9], "vref_step_v": [0.0, 1e-3]},
                                    {"after_s": [0.0, 2e-9, 1e-9], "vref_step_v": [0.0, 1e-3, 0.0]},
                                    {"after_s": [0.0, 1e-9], "vref_step_v": [0.0]}])
def test_a_garbled_enable_transient_is_refused(enable):
    case = model.Case(n=16, logic=False, band=9, code=32, stop=30e-9, pump_on=5e-9, vref_on_enable=enable)
    with pytest.raises(model.ModelError):
        model.vref_lines(0.367, case)


def test_the_enable_transient_needs_a_held_run():
    case = model.Case(n=16, vref_on_enable={"after_s": [0.0, 1e-9], "vref_step_v": [0.0, 1e-3]})
    with pytest.raises(model.ModelError):
        model.vref_lines(0.367, case)


@pytest.mark.parametrize("fb_delay, lock_cycles", [(0.0, 6), (T, 6), (0.2 * T, -1)])
def test_step_response_refuses_its_timing_out_of_range(tmp_path, fb_delay, lock_cycles):
    fits = standin.fits()
    with pytest.raises(model.ModelError):
        model.step_response(fits, model.oscillator(fits), tmp_path, band=9, code=32, ratio=8, phase_step=100e-12,
                            stop=80e-9, pump_on=20e-9, fb_delay=fb_delay, lock_cycles=lock_cycles)


# ---- cold-start sequence ------------------------------------------------------------
def preset(begin, preset_name, band, pump, length=0.1e-6, gap=0.4e-6):
    return {"begin": begin, "end": begin + length, "next": begin + length + gap, "preset": preset_name,
            "band": band, "pump": pump}


def sequence_of(search_bands, lock_preset="vmid"):
    steps, time = [], 0.1e-6
    for band in search_bands:
        steps.append(preset(time, "vmid", band, 1, gap=0.15e-6))
        time = steps[-1]["next"]
    for name in ("vpa", "vmid", "vpb"):
        steps.append(preset(time, name, search_bands[-1], 0))
        time = steps[-1]["next"]
    steps.append(preset(time, lock_preset, search_bands[-1], 1))
    return steps


def test_step_times_of_a_known_sequence():
    steps = sequence_of([8, 12, 10, 9])
    times = model.step_times(steps, start=0.05e-6, settled=steps[-1]["begin"] + 0.7e-6)
    assert times["search_steps"] == 4 and times["search_bands"] == [8, 12, 10, 9]
    assert times["reset"] == pytest.approx(0.05e-6)
    assert times["search"] == pytest.approx(4 * 0.25e-6)
    assert times["count"] == pytest.approx(3 * 0.5e-6)
    assert times["counts"] == pytest.approx({"vpa": 0.5e-6, "vmid": 0.5e-6, "vpb": 0.5e-6})
    assert times["lock_preset"] == "vmid" and times["lock"] == pytest.approx(0.7e-6)


def test_step_times_without_a_search():
    steps = sequence_of([5], lock_preset="vpb")[1:]
    times = model.step_times(steps, start=0.0, settled=steps[-1]["begin"] + 0.3e-6)
    assert times["search_steps"] == 0 and times["search"] == 0.0
    assert times["lock_preset"] == "vpb"


@pytest.mark.parametrize("cut", ["no_presets", "ends_in_count", "search_after_count"])
def test_a_broken_sequence_fails(cut):
    steps = sequence_of([8, 12])
    if cut == "no_presets":
        steps = []
    elif cut == "ends_in_count":
        steps = steps[:-1]
    else:
        steps.insert(3, preset(steps[2]["next"], "vmid", 12, 1))
    with pytest.raises(measure.MeasurementError):
        model.step_times(steps, start=0.0, settled=1e-6)

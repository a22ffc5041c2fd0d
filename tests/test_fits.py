# ==============================================================================
#  test_fits.py
#  Model fits on data with known coefficients
# ==============================================================================

import pathlib

import numpy as np
import pytest

from ulualf import fits, measure, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PASSIVES = {"rp": 2000.0, "cp": 1e-12, "r1": 4900.0, "c1": 40e-12}


# ---- pump codes ----------------------------------------------------------------------
def test_line_through_pump_codes_gives_slope_and_offset():
    codes = np.array([8, 16, 32, 48, 63])
    slope, offset, misfit = fits.fit_line(codes, 2.0e-6 * codes + 0.47e-6)
    assert slope == pytest.approx(2.0e-6, rel=1e-9)
    assert offset == pytest.approx(0.47e-6, rel=1e-9)
    assert misfit < 1e-15


def test_line_keeps_the_sign_of_a_falling_current():
    codes = np.array([8, 16, 32, 48, 63])
    slope, offset, _ = fits.fit_line(codes, 1e-4 - 1.0e-6 * codes)
    assert slope == pytest.approx(-1.0e-6, rel=1e-9)
    assert offset == pytest.approx(1e-4, rel=1e-9)


def test_line_reports_its_worst_miss():
    codes = np.array([8, 16, 32, 48, 63])
    currents = 2e-6 * codes
    currents[2] += 1e-7
    _, _, misfit = fits.fit_line(codes, currents)
    assert 0.5e-7 < misfit < 1e-7


@pytest.mark.parametrize("codes, currents", [
    ([8, 16], [16e-6, 32e-6]),
    ([8, 16, 32], [16e-6, np.nan, 64e-6]),
    ([8, 16, 32], [16e-6, 32e-6]),
    ([8, 8, 8, 8], [16e-6, 16e-6, 16e-6, 16e-6]),
])
def test_line_refuses_garbled_codes(codes, currents):
    with pytest.raises(fits.FitError):
        fits.fit_line(codes, currents)


# ---- band_dac step -------------------------------------------------------------------
def step_record(tau, initial, final, start=2e-9, stop=120e-9, points=900):
    time = np.linspace(0, stop, points)
    value = np.where(time <= start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(0.420, 0.527), (0.527, 0.420)])
def test_step_gives_the_time_constant_either_way(initial, final):
    time, value = step_record(8e-9, initial, final)
    tau, start_value, settled = fits.fit_step(time, value, 2e-9)
    assert tau == pytest.approx(8e-9, rel=0.005)
    assert start_value == pytest.approx(initial, abs=1e-9)
    assert settled == pytest.approx(final, abs=1e-6)


def test_step_tells_a_slow_filter_from_a_fast_one():
    time, value = step_record(300e-9, 0.420, 0.527, stop=3e-6)
    tau, _, _ = fits.fit_step(time, value, 2e-9)
    assert tau == pytest.approx(300e-9, rel=0.005)


def test_step_ignores_a_slow_start_before_a_tenth_of_the_step():
    time, value = step_record(8e-9, 0.420, 0.527)
    late = (time > 2e-9) & (time < 2.5e-9)
    value[late] = 0.420
    tau, _, _ = fits.fit_step(time, value, 2e-9)
    assert tau == pytest.approx(8e-9, rel=0.02)


def test_step_cut_off_before_settling_fails():
    time, value = step_record(30e-9, 0.420, 0.527, stop=60e-9)
    with pytest.raises(fits.FitError):
        fits.fit_step(time, value, 2e-9)


@pytest.mark.parametrize("garble", ["flat", "nan", "backwards", "late start", "short"])
def test_step_refuses_garbled_records(garble):
    time, value = step_record(8e-9, 0.420, 0.527)
    if garble == "flat":
        value = np.full_like(value, 0.42)
    elif garble == "nan":
        value[400] = np.nan
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "late start":
        time, value = time[100:], value[100:]
    elif garble == "short":
        time, value = time[:5], value[:5]
    with pytest.raises(fits.FitError):
        fits.fit_step(time, value, 2e-9)


# ---- ring surface --------------------------------------------------------------------
VBAND = np.linspace(0.29, 0.70, 16) + 0.02 * np.linspace(0, 1, 16) ** 2
CENTRE = 0.35


def known_coefficients(vband):
    """Coefficients that vary linearly in VBAND, which linear interpolation follows exactly."""
    return (1.4e9 + 15e9 * (vband - 0.29), 1.5e9 + 3e9 * (vband - 0.29), -2e9 + 4e9 * (vband - 0.29),
            -8e9 + 10e9 * (vband - 0.29), 30e9 - 40e9 * (vband - 0.29), -200e9 + 100e9 * (vband - 0.29))


def known_frequency(vctrl, vband):
    offset = vctrl - CENTRE
    return sum(c * offset ** power for power, c in enumerate(known_coefficients(vband)))


def surface_points(shares=(0.21, 0.238, 0.28, 0.42, 0.462, 0.49)):
    return [(band, vband, vctrl, known_frequency(vctrl, vband)) for band, vband in enumerate(VBAND)
            for vctrl in shares]


def test_surface_gives_each_band_its_coefficients():
    surface, misfit = fits.fit_band_surface(surface_points(), VBAND, CENTRE)
    for key, expected in zip(fits.SURFACE_KEYS, known_coefficients(VBAND)):
        assert np.allclose(surface[key], expected, rtol=1e-5)
    assert misfit < 1e-3


def test_surface_follows_vctrl_between_points_and_vband_between_bands():
    surface, _ = fits.fit_band_surface(surface_points(), VBAND, CENTRE)
    for low in (0, 7, 14):
        halfway = (VBAND[low] + VBAND[low + 1]) / 2
        for vctrl in (0.252, 0.35, 0.448):
            expected = known_frequency(vctrl, halfway)
            assert fits.ring_frequency(surface, vctrl, halfway) == pytest.approx(expected, rel=1e-9)


def test_surface_rises_with_vctrl_and_falls_below_the_centre():
    surface, _ = fits.fit_band_surface(surface_points(), VBAND, CENTRE)
    above = fits.ring_frequency(surface, CENTRE + 0.1, VBAND[8])
    below = fits.ring_frequency(surface, CENTRE - 0.1, VBAND[8])
    assert above > surface["c0_hz"][8] > below


def test_surface_with_seven_points_reports_the_misfit():
    rows = surface_points((0.21, 0.238, 0.28, 0.35, 0.42, 0.462, 0.49))
    band, vband, vctrl, frequency = rows[5 * 7 + 3]
    rows[5 * 7 + 3] = (band, vband, vctrl, frequency + 4e6)
    _, misfit = fits.fit_band_surface(rows, VBAND, CENTRE)
    assert 0.5e6 < misfit < 4e6


@pytest.mark.parametrize("garble", ["missing band", "five points", "wrong vband", "nan", "falling vband", "columns"])
def test_surface_refuses_garbled_points(garble):
    rows = surface_points()
    vband = VBAND.copy()
    if garble == "missing band":
        rows = [row for row in rows if row[0] != 9]
    elif garble == "five points":
        rows = [row for row in rows if not (row[0] == 3 and row[2] == 0.49)]
    elif garble == "wrong vband":
        rows[10] = (rows[10][0], rows[10][1] + 0.01, rows[10][2], rows[10][3])
    elif garble == "nan":
        rows[20] = (rows[20][0], rows[20][1], rows[20][2], np.nan)
    elif garble == "falling vband":
        vband[5], vband[6] = vband[6], vband[5]
    elif garble == "columns":
        rows = [row[:3] for row in rows]
    with pytest.raises(fits.FitError):
        fits.fit_band_surface(rows, vband, CENTRE)


# ---- ring frequency from a waveform ----------------------------------------------------
def test_ring_frequency_from_both_crossings():
    time = np.arange(0, 1.2e-9, 1e-12)
    wave = 0.7 * np.tanh(4 * np.sin(2 * np.pi * 4.3e9 * time + 0.3))
    assert fits.ring_frequency_of(time, wave, 0.1e-9) == pytest.approx(4.3e9, rel=1e-4)


def test_ring_frequency_needs_two_crossings_each_way():
    time = np.arange(0, 0.3e-9, 1e-12)
    wave = np.sin(2 * np.pi * 4.3e9 * time)
    with pytest.raises(measure.MeasurementError):
        fits.ring_frequency_of(time, wave, 0.1e-9)


# ---- loop filter -----------------------------------------------------------------------
FREQUENCY = np.logspace(3, np.log10(2e9), 127)


def filter_record(a0, gbw, p2):
    impedance = fits.filter_impedance(FREQUENCY, a0, gbw, p2, **PASSIVES)
    gain = fits.opamp_gain(FREQUENCY, a0, gbw, p2)
    return impedance, gain


@pytest.mark.parametrize("gbw, p2", [(800e6, 1.3e9), (400e6, 2.6e9)])
def test_filter_fit_gives_back_the_op_amp(gbw, p2):
    impedance, gain = filter_record(4500, gbw, p2)
    found = fits.fit_filter(FREQUENCY, impedance, gain, PASSIVES)
    assert found["a0"] == pytest.approx(4500, rel=0.01)
    assert found["gbw_hz"] == pytest.approx(gbw, rel=0.01)
    assert found["p2_hz"] == pytest.approx(p2, rel=0.02)
    assert found["misfit_db"] < 0.01 and found["misfit_deg"] < 0.05


def test_filter_impedance_is_the_ideal_integrator_at_low_frequency():
    impedance = fits.filter_impedance(np.array([1e4]), 1e6, 1e12, 1e13, **PASSIVES)[0]
    ideal = -(PASSIVES["r1"] + 1 / (2j * np.pi * 1e4 * PASSIVES["c1"]))
    assert impedance == pytest.approx(ideal, rel=1e-3)
    assert np.degrees(np.angle(impedance)) == pytest.approx(90, abs=1)


def test_filter_fit_reports_a_misfit_that_two_poles_cannot_follow():
    impedance, gain = filter_record(4500, 800e6, 1.3e9)
    impedance = impedance * (1 + 0.05 * np.exp(-((np.log10(FREQUENCY) - 7) / 0.3) ** 2))
    found = fits.fit_filter(FREQUENCY, impedance, gain, PASSIVES)
    assert 0.1 < found["misfit_db"] < 0.5


@pytest.mark.parametrize("garble", ["nan", "narrow", "no unity", "backwards", "lengths", "passive"])
def test_filter_fit_refuses_garbled_records(garble):
    frequency = FREQUENCY.copy()
    impedance, gain = filter_record(4500, 800e6, 1.3e9)
    passives = dict(PASSIVES)
    if garble == "nan":
        impedance[40] = np.nan
    elif garble == "narrow":
        keep = frequency < 1e8
        frequency, impedance, gain = frequency[keep], impedance[keep], gain[keep]
    elif garble == "no unity":
        gain = gain * 1e3
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "lengths":
        gain = gain[:-1]
    elif garble == "passive":
        passives["c1"] = 0.0
    with pytest.raises(fits.FitError):
        fits.fit_filter(frequency, impedance, gain, passives)


# ---- reset pulse -----------------------------------------------------------------------
def pulse(time, rise, fall, vdd=0.7, edge=10e-12):
    return vdd * np.clip(np.minimum((time - rise) / edge, (fall - time) / edge) + 0.5, 0, 1)


@pytest.mark.parametrize("up_first", [True, False])
def test_reset_pulse_is_the_overlap_either_order(up_first):
    time = np.arange(0, 400e-12, 0.1e-12)
    early, late = pulse(time, 100e-12, 160e-12), pulse(time, 112e-12, 158e-12)
    up, down = (early, late) if up_first else (late, early)
    assert fits.overlap(time, up, down, 0.35) == pytest.approx(46e-12, abs=0.05e-12)


def test_reset_pulse_fails_when_the_outputs_never_meet():
    time = np.arange(0, 400e-12, 0.1e-12)
    with pytest.raises(measure.MeasurementError):
        fits.overlap(time, pulse(time, 50e-12, 100e-12), pulse(time, 200e-12, 250e-12), 0.35)


def test_reset_pulse_fails_when_an_output_stays_high():
    time = np.arange(0, 400e-12, 0.1e-12)
    with pytest.raises(measure.MeasurementError):
        fits.overlap(time, pulse(time, 100e-12, 1e-9), pulse(time, 100e-12, 150e-12), 0.35)


# ---- simulator records -----------------------------------------------------------------
def test_state_sweep_rows_are_read_at_whole_states():
    rows = fits.state_rows(CASES / "state_sweep.txt", ["current", "vref"], 4)
    assert [row["current"] for row in rows] == pytest.approx([1.6e-5, -1.6e-5, 6.4e-5, -6.4e-5])
    assert rows[3]["vref"] == pytest.approx(0.3668)


def test_state_sweep_that_stopped_short_fails():
    with pytest.raises(spice.SimulationFailed):
        fits.state_rows(CASES / "state_sweep_short.txt", ["current", "vref"], 4)


def test_state_sweep_with_a_missing_column_fails():
    with pytest.raises(spice.SimulationFailed):
        fits.state_rows(CASES / "state_sweep.txt", ["current", "vref", "vcp"], 4)


def test_missing_ac_record_fails(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        fits.read_ac(tmp_path / "alf.txt", ["vctrl_re", "vctrl_im"])


def test_ac_record_with_the_wrong_columns_fails():
    with pytest.raises(spice.SimulationFailed):
        fits.read_ac(CASES / "state_sweep.txt", ["a", "b", "c", "d", "e"])


def test_corner_with_a_missing_cell_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(FileNotFoundError):
        fits.fit_corner(header, [tmp_path / "ulualf_ring.spice"], tmp_path / "run", 0.7, 1.0, 1.0, "tt")


@pytest.mark.parametrize("surface", [True, False])
def test_corner_without_the_surface_takes_only_the_ring_load(tmp_path, monkeypatch, surface):
    header, cell = tmp_path / "header.spice", tmp_path / "ulualf_ring.spice"
    header.write_text("* empty\n")
    cell.write_text("* empty\n")
    calls = []

    def runner(name, value):
        def run(corner, *args):
            calls.append(name)
            return dict(value), 1.0
        return run

    monkeypatch.setattr(fits, "run_bias", runner("bias", {"ibias_cp_a": 1e-5, "ibias_alf_a": 1e-5}))
    monkeypatch.setattr(fits, "run_cp", runner("cp", {"vref_v": 0.35}))
    monkeypatch.setattr(fits, "run_band_dac", runner("band_dac", {"vband_v": [0.3] * 16}))
    monkeypatch.setattr(fits, "run_alf", runner("alf", {}))
    monkeypatch.setattr(fits, "run_ring", runner("ring", {"surface": "full", "cin_f": 9e-15}))
    monkeypatch.setattr(fits, "run_ring_load", runner("ring_load", {"cin_f": 9e-15}))
    monkeypatch.setattr(fits, "run_pfd", runner("pfd", {}))
    result = fits.fit_corner(header, [cell], tmp_path / "run", 0.7, 1.0, 1.0, "tt", surface=surface)
    assert ("ring" in calls) == surface and ("ring_load" in calls) != surface
    assert ("surface" in result["ring"]) == surface
    assert result["ring"]["cin_f"] == 9e-15 and result["cpu_s"] == 6.0


# ---- deck sources ----------------------------------------------------------------------
def pwl_points(line):
    numbers = [float(word) for word in line.split("PWL(", 1)[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_stepped_level_holds_each_state_and_ramps_between():
    line = fits.stepped("code0_source", [0, 1, 1, 0], 0.7)
    assert line.startswith("Bcode0_source code0_source 0 V = pwl(v(state), ")
    table = line.split("pwl(v(state), ", 1)[1].rstrip(")")
    numbers = [float(word) for word in table.split(",")]
    states, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.interp([0, 1, 2, 3], states, levels) == pytest.approx([0, 0.7, 0.7, 0])
    assert np.interp([0.5, 2.5], states, levels) == pytest.approx([0.35, 0.35])


def test_code_steps_give_each_bit_before_and_after_every_change():
    changes = [(0, 8), (2e-9, 12), (4e-9, 3)]
    for index in range(4):
        line = fits.code_steps(index, changes, 0.7)
        times, levels = pwl_points(line)
        for time, code in ((1e-9, 8), (3e-9, 12), (5e-9, 3)):
            assert np.interp(time, times, levels, right=levels[-1]) == pytest.approx(0.7 * ((code >> index) & 1))


def test_every_parameter_is_printed_once_under_its_own_name():
    codes = [(8, 16e-6, 16e-6), (63, 126e-6, 125e-6)]
    surface = {"vc0_v": 0.35, "vband_v": [0.29, 0.30]}
    surface.update({key: [1.0, 2.0] for key in fits.SURFACE_KEYS})
    result = {
        "corner": "tt", "vdd": 0.7, "cpu_s": 100.0,
        "bias": {"vlo": 0.21, "cpu_s": 1.0},
        "cp": {"icp_a_per_code": 2e-6, "codes": codes, "cpu_s": 2.0},
        "band_dac": {"vband_v": [0.29, 0.30], "tau_fast_s": 8e-9, "cpu_s": 3.0},
        "alf": {"a0": 4500.0, "cpu_s": 4.0},
        "ring": {"points": [(0, 0.29, 0.21, 1.36e9), (1, 0.30, 0.21, 1.5e9)], "checks": [(0.5, 0.295, 0.35, 1.6e9)],
                 "misses_hz": [1e6], "surface": surface, "misfit_hz": 1e6, "cpu_s": 5.0},
        "pfd": {"reset_delay_s": 45e-12, "cpu_s": 6.0},
    }
    rows = fits.flatten(result)
    names = [name for name, _ in rows]
    assert len(names) == len(set(names))
    values = dict(rows)
    assert values["ring.f_b00_s030_hz"] == 1.36e9
    assert values["cp.i_dn_code63_a"] == 125e-6
    assert values["band_dac.vband_code01_v"] == 0.30
    assert values["ring.check0_miss_hz"] == 1e6
    assert values["ring.b01_c3_hz_per_v3"] == 2.0
    assert values["cpu_s"] == 100.0
    assert all(np.isfinite(value) for value in values.values())


# ---- fallback settings ---------------------------------------------------------------
def test_optran_fallback_replaces_the_decks_own_line():
    deck = ["title", "optran 0 0 0 10p 5n 0", "tran 0.25p 1n"]
    assert fits.with_optran(deck, "tran ", fits.OPTRAN_FINE) == ["title", fits.OPTRAN_FINE, "tran 0.25p 1n"]


def test_optran_fallback_goes_before_the_analysis_without_one():
    deck = ["title", ".control", "dc vstate 0 9 0.125", ".endc"]
    assert fits.with_optran(deck, "dc ", fits.OPTRAN_DC) == ["title", ".control", fits.OPTRAN_DC,
                                                             "dc vstate 0 9 0.125", ".endc"]


def test_optran_fallback_needs_its_analysis():
    with pytest.raises(StopIteration):
        fits.with_optran(["title", ".end"], "dc ", fits.OPTRAN_DC)


def test_only_a_stalled_run_is_run_again():
    assert fits.STALLED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-8")
    assert fits.STALLED.search("Error: The operating point could not be simulated successfully.")
    assert not fits.STALLED.search("Error: unknown subckt: xcp")


# ---- cp enable ------------------------------------------------------------------------
def enable_record(kick=9e-3, tau=5e-9, settled=-0.2e-3, at=2e-9, stop=63e-9):
    time = np.arange(0, stop, 5e-12)
    after = np.clip(time - at, 0, None)
    vref = 0.367 + np.where(time > at, kick * np.exp(-after / tau) + settled * (1 - np.exp(-after / tau)) - kick
                            * np.exp(-after / 0.3e-9), 0.0)
    return time, vref


def test_enable_transient_is_vrefs_move_from_before_the_enable():
    time, vref = enable_record()
    result = fits.enable_transient(time, vref, 2e-9)
    after, moves = np.array(result["after_s"]), np.array(result["vref_step_v"])
    assert after[0] == 0 and np.all(np.diff(after) > 0) and after[-1] == pytest.approx(fits.ENABLE_STOP)
    assert moves[0] == pytest.approx(0, abs=1e-9)
    expected = 9e-3 * np.exp(-2) - 0.2e-3 * (1 - np.exp(-2)) - 9e-3 * np.exp(-10e-9 / 0.3e-9)
    assert np.interp(10e-9, after, moves) == pytest.approx(expected, abs=20e-6)
    assert moves[-1] == pytest.approx(-0.2e-3, abs=5e-6)


@pytest.mark.parametrize("settled", [-0.2e-3, 0.2e-3])
def test_enable_transient_keeps_the_sign_of_the_settled_move(settled):
    time, vref = enable_record(settled=settled)
    assert fits.enable_transient(time, vref, 2e-9)["vref_step_v"][-1] == pytest.approx(settled, abs=5e-6)


def test_enable_transient_refuses_a_short_or_garbled_run():
    time, vref = enable_record(stop=40e-9)
    with pytest.raises(fits.FitError):
        fits.enable_transient(time, vref, 2e-9)
    time, vref = enable_record()
    with pytest.raises(fits.FitError):
        fits.enable_transient(time, vref, 0.05e-9)
    with pytest.raises(fits.FitError):
        fits.enable_transient(time, np.where(time > 30e-9, np.nan, vref), 2e-9)
    with pytest.raises(fits.FitError):
        fits.enable_transient(time[::-1], vref, 2e-9)

# ==============================================================================
#  test_pump.py
#  Spur, charge, zero-charge and trimmed codes on known signals
# ==============================================================================

import types

import numpy as np
import pytest

from ulualf import measure, pump, trim

T = pump.T
KVCO = 2.6e9


# ---- spur ----------------------------------------------------------------------
def ripple(amplitudes, drift=0.0, cycles=4, points=4001, phase=0.3):
    time = np.linspace(0, cycles * T, points)
    value = 0.31 + drift * time
    for k, amplitude in enumerate(amplitudes, start=1):
        value = value + amplitude * np.cos(2 * np.pi * k * time / T + phase * k)
    return time, value


def test_a_sine_of_known_amplitude_gives_its_sideband():
    time, value = ripple([100e-6])
    amplitudes, peak = pump.harmonics(time, value, 0.0, 4, count=3)
    assert amplitudes[0] == pytest.approx(100e-6, rel=1e-3)
    assert amplitudes[1] < 1e-8
    assert peak == pytest.approx(200e-6, rel=1e-3)
    dbc = pump.sidebands_dbc(amplitudes[:1], KVCO)
    expected = 20 * np.log10(KVCO * 100e-6 / (2 * pump.F_REF))
    assert dbc[0] == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-67.6, abs=0.1)


def test_the_sideband_of_a_harmonic_is_divided_by_its_order():
    time, value = ripple([0.0, 100e-6])
    amplitudes, _ = pump.harmonics(time, value, 0.0, 4, count=2)
    assert amplitudes[1] == pytest.approx(100e-6, rel=1e-3)
    dbc = pump.sidebands_dbc(np.maximum(amplitudes, 1e-12), KVCO)
    assert dbc[1] == pytest.approx(20 * np.log10(KVCO * 100e-6 / (4 * pump.F_REF)), abs=0.01)


def test_a_steady_drift_is_taken_off_before_the_harmonics():
    time, value = ripple([50e-6], drift=1e-3 / (4 * T))
    amplitudes, _ = pump.harmonics(time, value, 0.0, 4, count=1)
    assert amplitudes[0] == pytest.approx(50e-6, rel=2e-3)


@pytest.mark.parametrize("order", [(-80.0, -60.0, -90.0), (-60.0, -80.0, -90.0), (-90.0, -80.0, -60.0)])
def test_the_worst_sideband_is_found_in_any_order(order):
    worst, harmonic = pump.worst_sideband(order)
    assert worst == -60.0
    assert harmonic == order.index(-60.0) + 1


@pytest.mark.parametrize("bad", [[], [np.nan], [1e-6, 0.0], [1e-6, -1e-6]])
def test_missing_or_garbled_amplitudes_raise(bad):
    with pytest.raises(pump.PumpError):
        pump.sidebands_dbc(bad, KVCO)


def test_a_window_past_the_record_raises():
    time, value = ripple([100e-6], cycles=2)
    with pytest.raises(pump.PumpError):
        pump.harmonics(time, value, 0.0, 4)
    with pytest.raises(pump.PumpError):
        pump.harmonics(time, value[:-1], 0.0, 1)


# ---- charge of a cycle ---------------------------------------------------------
def test_the_charge_of_a_cycle_counts_what_is_still_on_cp():
    time = np.linspace(0, 3 * T, 301)
    c1, cp = 40e-12, 1e-12
    # 1 fC a cycle lands on C1, and CP holds another 0.2 fC more at each later mark
    across = 0.3 + 1e-15 / c1 * time / T
    vcp = 0.366 - 0.2e-15 / cp * time / T
    charges = pump.cycle_charges(time, across, vcp, c1, cp, [0.0, T, 2 * T])
    assert charges == pytest.approx([1.2e-15, 1.2e-15], rel=1e-9)


def test_charges_of_a_garbled_record_raise():
    time = np.linspace(0, 2 * T, 11)
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(time, np.full(10, 0.3), np.full(11, 0.3), 40e-12, 1e-12, [0, T])
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(time, np.full(11, 0.3), np.full(11, 0.3), 40e-12, 1e-12, [0, 3 * T])
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(time, np.full(11, np.nan), np.full(11, 0.3), 40e-12, 1e-12, [0, T])


# ---- zero-charge offset ----------------------------------------------------------
SLOPE = 64e-6  # A, so 64 aC a picosecond


def test_the_zero_of_a_charge_line_is_found():
    offsets = np.array([-5e-12, 7e-12, 19e-12])
    charges = SLOPE * (offsets - 4e-12)
    zero, slope = pump.zero_charge(offsets, charges)
    assert zero == pytest.approx(4e-12, abs=1e-16)
    assert slope == pytest.approx(SLOPE, rel=1e-9)


def test_two_points_in_either_order_give_the_same_zero():
    offsets = np.array([-3e-12, 11e-12])
    charges = SLOPE * (offsets - 2.5e-12)
    assert pump.zero_charge(offsets, charges)[0] == pytest.approx(2.5e-12, abs=1e-16)
    assert pump.zero_charge(offsets[::-1], charges[::-1])[0] == pytest.approx(2.5e-12, abs=1e-16)


def test_a_charge_that_grows_faster_than_the_offset_is_read_on_its_parabola():
    offsets = np.array([0.0, 12e-12, 24e-12])
    charges = SLOPE * (offsets - 7e-12) + 3e5 * (offsets - 7e-12) ** 2
    zero, _ = pump.zero_charge(offsets, charges)
    assert zero == pytest.approx(7e-12, abs=1e-15)


def test_a_swapped_sign_fails():
    offsets = np.array([-5e-12, 7e-12, 19e-12])
    with pytest.raises(pump.PumpError, match="wrong sign"):
        pump.zero_charge(offsets, -SLOPE * (offsets - 4e-12))


def test_a_zero_outside_the_points_fails():
    offsets = np.array([-5e-12, 7e-12])
    with pytest.raises(pump.PumpError, match="bracketed"):
        pump.zero_charge(offsets, SLOPE * (offsets - 20e-12))


@pytest.mark.parametrize("offsets, charges", [([], []), ([1e-12], [1e-16]), ([1e-12, 1e-12], [-1e-16, 1e-16]),
                                              ([0, 1e-12], [np.nan, 1e-16]), ([0, 1e-12, 2e-12], [0, 1e-16])])
def test_missing_or_garbled_points_raise(offsets, charges):
    with pytest.raises(pump.PumpError):
        pump.zero_charge(offsets, charges)


# ---- offsets at the pins --------------------------------------------------------
def test_pin_offsets_are_fb_minus_ref():
    time = np.linspace(0, 2 * T, 20001)
    rises = np.array([0.5e-9, 0.5e-9 + T])
    late = np.array([6e-12, -4e-12])

    def square(edges):
        return 0.7 * np.clip(sum(((time - e) / 20e-12).clip(0, 1) - ((time - e - T / 2) / 20e-12).clip(0, 1)
                                 for e in edges), 0, 1)

    offsets = pump.pin_offsets(time, square(rises), square(rises + late), 0.35, rises)
    assert offsets == pytest.approx(late, abs=0.01e-12)


# ---- sources --------------------------------------------------------------------
def test_the_pulse_source_starts_low_and_swings_rail_to_rail():
    line = pump.pulse_source("ref", "ref_source", [1e-9, 1e-9 + T], T / 2, 0.7)
    values = [float(v) for v in line.split("PWL(")[1].rstrip(")").split()[1::2]]
    times = [float(t) for t in line.split("PWL(")[1].rstrip(")").split()[0::2]]
    assert values[0] == 0.0 and max(values) == pytest.approx(0.7) and min(values) == 0.0
    assert np.all(np.diff(times) > 0)
    inverted = pump.pulse_source("fb", "fb_source", [1e-9], T / 2, 0.7, inverted=True)
    assert float(inverted.split("PWL(")[1].split()[1]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        pump.pulse_source("ref", "ref_source", [1e-9, 1e-9 + T / 2], T / 2, 0.7)


def pwl(line):
    numbers = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_breakpoints_lie_on_one_grid_after_each_edge_and_clear_of_the_corners():
    edges = {"rise": [1e-9, 1.0123e-9], "fall": [1e-9 + T / 2]}
    times = pump.breakpoints(edges, grid=5e-12, after=(100e-12, 40e-12))
    assert np.allclose(times / 5e-12, np.round(times / 5e-12), atol=1e-6)
    corners = np.array([1e-9, 1.03e-9, 1.0123e-9, 1.0423e-9, 1e-9 + T / 2, 1.03e-9 + T / 2])
    assert np.min(np.abs(times[:, None] - corners[None, :])) >= pump.BREAK_GAP * 5e-12
    assert times[0] == pytest.approx(1e-9 + 5e-12) and times[times < 1.5e-9].max() == pytest.approx(1.11e-9)
    late = times[times > 1.5e-9]
    assert late.min() == pytest.approx(1e-9 + T / 2 + 5e-12) and late.max() == pytest.approx(1e-9 + T / 2 + 40e-12)
    assert not np.any((times > 1.115e-9) & (times < 1e-9 + T / 2))
    with pytest.raises(ValueError):
        pump.breakpoints({"rise": [], "fall": []})


def test_breakpoints_leave_the_wave_as_it_is_past_its_last_edge():
    rises = [1e-9, 1e-9 + T]
    plain_times, plain_levels = pwl(pump.pulse_source("fb", "fb_source", rises, T / 2, 0.7, inverted=True))
    breaks = pump.breakpoints({"rise": rises, "fall": np.array(rises) + T / 2}, grid=5e-12)
    times, levels = pwl(pump.pulse_source("fb", "fb_source", rises, T / 2, 0.7, inverted=True, breaks=breaks))
    assert np.all(np.diff(times) > 0)
    assert set(np.round(breaks, 15)) <= set(np.round(times, 15))
    assert times[-1] == pytest.approx(breaks[-1]) and levels[-1] == pytest.approx(0.7)
    assert np.allclose(levels, np.interp(times, plain_times, plain_levels))
    assert levels[np.argmin(np.abs(times - (1e-9 + 15e-12)))] == pytest.approx(0.35)


def test_tighter_charge_touches_only_the_options_line():
    deck = ["title", ".options method=trap rshunt=1e12", "tran 1p 10n 0 40p"]
    assert pump.tighter_charge(deck) == ["title", ".options method=trap rshunt=1e12 chgtol=1e-16",
                                                "tran 1p 10n 0 40p"]


# ---- codes that the trim leaves --------------------------------------------------
PRESETS = {"vlo": 0.21, "vpa": 0.25, "vmid": 0.35, "vpb": 0.45, "vhi": 0.49}
BANDS = {8: 2, 16: 9}

# Counts at VLO, VPA, VMID, VPB and VHI. At N = 16, 2048 lies in the lower half
# (delta 81: 3008 / 81 = 37.1 -> 37) and VHI in the upper one (delta 72: 41.8 -> 42).
# At N = 8, 1024 and VLO lie in the lower half (delta 50: 1504 / 50 = 30.1 -> 30)
# and VHI in the upper one (delta 60: 25.1 -> 25).
COUNTS = {9: (1940, 1975, 2056, 2128, 2156), 2: (990, 1000, 1050, 1110, 1130), 3: (1051, 1073, 1141, 1218, 1247)}


def ring(counts=COUNTS):
    """A stub ring whose frequency at each preset sits half a count above the count in COUNTS."""
    def frequency_of(band, volts):
        index = [PRESETS[name] for name in pump.TRIM_PRESETS].index(volts)
        return (counts[band][index] + 0.5) * trim.REFERENCE_HZ / trim.WINDOW_CYCLES
    return frequency_of


def test_a_known_ring_gives_its_known_codes():
    codes = pump.trimmed_codes(ring(), PRESETS, BANDS)
    assert (codes.low, codes.high) == (25, 42)
    assert {label: found.code for label, found in codes.trims.items()} == {
        "n8_lock": 30, "n8_vlo": 30, "n8_vhi": 25, "n16_lock": 37, "n16_vlo": 37, "n16_vhi": 42}
    assert [found.upper for found in codes.trims.values()] == [False, False, True, False, False, True]
    assert codes.counts[8] == dict(zip(("vpa", "vmid", "vpb"), (1000, 1050, 1110))) | {"vlo": 990, "vhi": 1130}
    assert codes.counts[16]["vmid"] == 2056


def test_the_codes_follow_the_bands_given():
    # Band 2 and band 9 swapped round: neither holds its 128 N, so both orders fail
    with pytest.raises(pump.PumpError, match="stale"):
        pump.trimmed_codes(ring(), PRESETS, {8: 9, 16: 2})


def test_a_band_that_does_not_hold_128_n_fails():
    # Band 3 counts 1051 already at VLO, above 1024
    with pytest.raises(pump.PumpError, match="band 3 counts 1051 at VLO"):
        pump.trimmed_codes(ring(), PRESETS, {8: 3, 16: 9})


def test_a_failed_trim_fails():
    # COUNT_DELTA of 10 in the lower half at N = 8 lies under COUNT_LIMITS' 4 x M = 16
    narrow = COUNTS | {2: (990, 1015, 1025, 1110, 1130)}
    with pytest.raises(trim.TrimError, match="delta_low"):
        pump.trimmed_codes(ring(narrow), PRESETS, BANDS)


def test_a_ring_that_falls_with_vctrl_fails():
    falling = COUNTS | {2: (1130, 1110, 1050, 1000, 990)}
    with pytest.raises((trim.TrimError, pump.PumpError)):
        pump.trimmed_codes(ring(falling), PRESETS, BANDS)


@pytest.mark.parametrize("lock", [{"band": 9, "vctrl": 0.338}, {"band": 9, "vctrl": 0.338, "n8": {"vctrl": 0.37}},
                                  {"band": 9, "n8": {"band": "2"}}, {"band": 9, "n8": {"band": 16}},
                                  {"band": None, "n8": {"band": 2}}])
def test_a_missing_or_garbled_lock_point_fails(lock):
    with pytest.raises(pump.PumpError):
        pump.trim_bands(lock)


def test_the_lock_points_give_both_bands():
    assert pump.trim_bands({"band": 9, "vctrl": 0.338, "n8": {"band": 2, "vctrl": 0.367}}) == {16: 9, 8: 2}


def test_missing_inputs_to_the_codes_fail():
    with pytest.raises(pump.PumpError):
        pump.trimmed_codes(ring(), PRESETS, {16: 9})
    with pytest.raises(pump.PumpError):
        pump.trimmed_codes(ring(), {name: PRESETS[name] for name in ("vpa", "vmid", "vpb")}, BANDS)
    with pytest.raises(pump.PumpError, match="no ring run"):
        pump.lookup({(9, 0.35): 5e9})(9, 0.45)


def test_a_ring_run_that_gives_no_frequency_fails():
    def broken(band, volts):
        return np.nan if volts == PRESETS["vmid"] else ring()(band, volts)
    with pytest.raises(trim.TrimError):
        pump.trimmed_codes(broken, PRESETS, BANDS)


@pytest.mark.parametrize("spurs", [{"low": -71.5, "high": -64.2}, {"high": -64.2, "low": -71.5}])
def test_the_worse_spur_is_picked_in_either_order(spurs):
    assert pump.worse_spur(spurs) == ("high", -64.2)
    assert pump.worse_spur({"low": spurs["high"], "high": spurs["low"]}) == ("low", -64.2)


def test_a_missing_spur_fails():
    with pytest.raises(measure.MeasurementError):
        pump.worse_spur({})
    with pytest.raises(measure.MeasurementError):
        pump.worse_spur({"low": -70.0, "high": np.nan})


def test_the_code_bits_follow_the_code():
    levels = pump.static_levels(25)
    assert [levels[f"code{bit}"] for bit in range(5, -1, -1)] == [0, 1, 1, 0, 0, 1]
    assert list(pump.static_levels(32))[:6] == ["code5", "code4", "code3", "code2", "code1", "code0"]
    for bad in (7, 64, 25.0, None):
        with pytest.raises(pump.PumpError):
            pump.static_levels(bad)


# ---- the bench at both codes, around stand-in runs -------------------------------
LOCK = {"band": 9, "vctrl": 0.338, "n8": {"band": 2, "vctrl": 0.367}}


def stand_in_bench(monkeypatch, spurs, low=20, high=42):
    """The pump bench with every simulation stood in for; SPURS maps a code to its spur."""
    codes = pump.TrimmedCodes(low, high, {}, {})
    span = (LOCK["vctrl"] - pump.KVCO_SPAN, LOCK["vctrl"] + pump.KVCO_SPAN)
    frequencies = {(9, span[0]): 4.97e9, (9, span[1]): 5.03e9}
    runs = []
    monkeypatch.setattr(pump, "corner_of", lambda setup, folder: None)
    monkeypatch.setattr(pump, "find_codes", lambda corner, lock, log, figure, extra=None: (codes, frequencies, 1.0))
    monkeypatch.setattr(pump, "ring_load", lambda corner, lock: (8e-15, 0.43, 0.0))
    monkeypatch.setattr(pump, "balance", lambda path, guess=None: ({"vctrl": path.vstart}, 0.0))
    monkeypatch.setattr(pump, "idle_logic", lambda corner, state: ({}, 0.0))

    def spur_at(path, state, logic, log):
        runs.append(path.code)
        return {"zero": 1e-12, "slope": 50e-6, "code": path.code}, None, None, None, None, 0.0

    def spur_figures(corner, kvco, found, timing, time, waves, passives):
        return {"spur": spurs[found["code"]], "harmonic": 1, "dbc": [spurs[found["code"]]], "amplitudes": [50e-6],
                "ripple": 1e-4, "halves": [0.0, 0.0], "residual": [0.0], "offsets": [1e-12], "found": found}

    monkeypatch.setattr(pump, "spur_at", spur_at)
    monkeypatch.setattr(pump, "spur_figures", spur_figures)
    printed = {}

    def figure(name, value, fmt=""):
        assert name not in printed, f"{name} printed twice"
        printed[name] = value

    pump.bench(types.SimpleNamespace(folder="unused"), LOCK, lambda message: None, figure, lambda: 0.0)
    return printed, runs


@pytest.mark.parametrize("spurs, worse", [({20: -80.2, 42: -75.6}, 42), ({20: -62.0, 42: -75.6}, 20)])
def test_the_bench_runs_both_codes_and_gives_the_worse(monkeypatch, spurs, worse):
    printed, runs = stand_in_bench(monkeypatch, spurs)
    assert runs == [20, 42]
    assert printed["spur_dbc"] == spurs[worse] and printed["spur_code"] == worse
    assert printed["spur_dbc_code_low"] == spurs[20] and printed["spur_dbc_code_high"] == spurs[42]


def test_one_code_runs_once(monkeypatch):
    printed, runs = stand_in_bench(monkeypatch, {30: -70.0}, low=30, high=30)
    assert runs == [30]
    assert printed["spur_dbc"] == printed["spur_dbc_code_low"] == printed["spur_dbc_code_high"] == -70.0


def test_the_bench_without_a_lock_point_at_n8_fails(monkeypatch):
    monkeypatch.setattr(pump, "corner_of", lambda setup, folder: None)
    with pytest.raises(pump.PumpError):
        pump.find_codes(None, {"band": 9, "vctrl": 0.338}, print, print)

# ==============================================================================
#  test_logic_bench.py
#  Deciding functions of the logic bench on known traces
# ==============================================================================

import itertools

import numpy as np
import pytest

from ulualf import logic_bench, measure, model

T = model.REFERENCE_PERIOD


def events(**traces):
    return {name: (np.array(times, dtype=float), np.array(levels)) for name, (times, levels) in traces.items()}


# ---- event spans ----------------------------------------------------------------
def test_first_change_and_hold():
    found = events(locked=([0, 2e-6, 5e-6, 6e-6], [0, 1, 0, 1]))
    assert logic_bench.first_change(found, "locked", 1) == 2e-6
    assert logic_bench.first_change(found, "locked", 1, after=3e-6) == 6e-6
    assert logic_bench.first_change(found, "locked", 0, after=3e-6) == 5e-6
    assert logic_bench.first_change(found, "locked", 1, after=7e-6) is None
    assert logic_bench.held(found, "locked", 1, 2e-6, 4.9e-6)
    assert not logic_bench.held(found, "locked", 1, 2e-6, 5.5e-6)
    assert not logic_bench.held(found, "locked", 1, 1e-6, 4e-6)


def test_events_must_exist_and_be_whole():
    with pytest.raises(measure.MeasurementError):
        logic_bench.first_change(events(locked=([0], [0])), "cal_done", 1)
    with pytest.raises(measure.MeasurementError):
        logic_bench.first_change({"locked": (np.array([0.0, 1.0]), np.array([0]))}, "locked", 1)


# ---- settling ----------------------------------------------------------------------
def decaying(start, tau, first_error, count=4000):
    edges = start + T * np.arange(count)
    return edges, first_error * np.exp(-(edges - start) / tau) * np.cos(np.arange(count))


def test_settled_time_of_a_known_decay():
    edges, errors = decaying(1e-6, 0.5e-6, 500e-12)
    settled, inside = logic_bench.settled_within(edges, errors, 1e-6)
    bound = 0.5e-6 * np.log(500 / 20)
    assert inside
    assert bound - 0.2e-6 < settled <= bound + T


def test_a_slow_decay_misses_five_microseconds():
    edges, errors = decaying(0.0, 2.5e-6, 500e-12)
    settled, inside = logic_bench.settled_within(edges, errors, 0.0)
    assert settled == pytest.approx(2.5e-6 * np.log(25), abs=0.3e-6) and not inside


def test_a_late_excursion_resets_the_settled_time():
    edges = T * np.arange(1000)
    errors = np.zeros(1000)
    errors[900] = 30e-12
    settled, inside = logic_bench.settled_within(edges, errors, 0.0)
    assert settled == pytest.approx(edges[901]) and inside
    errors[990] = -30e-12
    assert logic_bench.settled_within(edges, errors, 0.0) == (None, False)


@pytest.mark.parametrize("errors", [np.full(100, np.nan), np.zeros(99), np.zeros((2, 50))])
def test_garbled_phase_errors_fail(errors):
    with pytest.raises(measure.MeasurementError):
        logic_bench.settled_within(T * np.arange(100), errors, 0.0)


# ---- code error ------------------------------------------------------------------
FITS = {"cp": {"icp_a_per_code": 2e-6, "icp_offset_a": 0.0}}


def test_ideal_code_and_loop_gain_at_the_nominal_point():
    kvco = 146e6 * 16
    assert logic_bench.ideal_code(FITS, kvco, 16) == pytest.approx(32)
    assert logic_bench.ideal_code(FITS, 0.75 * kvco, 16) == pytest.approx(32 / 0.75)
    assert logic_bench.loop_gain_ratio(FITS, 32, kvco, 16) == pytest.approx(1.0)
    assert logic_bench.loop_gain_ratio(FITS, 16, kvco, 16) == pytest.approx(0.5)
    assert logic_bench.loop_gain_ratio(FITS, 32, kvco, 8) == pytest.approx(2.0)


@pytest.mark.parametrize("ratios, worst, inside", [
    ([1.0, 1.2, 0.8], 0.8, True),
    ([0.8, 1.2, 1.0], 0.8, True),
    ([1.0, 1.4], 1.4, False),
    ([1.4, 1.0], 1.4, False),
    ([0.7, 1.3], 0.7, False),
    ([1.3, 0.7], 0.7, False),
])
def test_worst_code_error_in_either_order(ratios, worst, inside):
    assert logic_bench.worst_ratio(ratios) == (pytest.approx(worst), inside)


# Review P5: the trim's own terms, narrower than the loop-gain allowance
@pytest.mark.parametrize("ratios, worst, inside", [
    ([1.0, 1.2, 0.8], 0.8, True),
    ([0.8, 1.2, 1.0], 0.8, True),
    ([1.0, 1.30], 1.30, False),
    ([1.30, 1.0], 1.30, False),
    ([0.76, 1.1], 0.76, False),
    ([1.1, 0.76], 0.76, False),
])
def test_code_error_against_the_trim_terms_in_either_order(ratios, worst, inside):
    assert logic_bench.worst_ratio(ratios, logic_bench.TRIM_TERMS) == (pytest.approx(worst), inside)


def test_a_code_error_inside_the_allowance_can_miss_the_trim_terms():
    assert logic_bench.worst_ratio([1.30])[1] and not logic_bench.worst_ratio([1.30], logic_bench.TRIM_TERMS)[1]
    assert logic_bench.worst_ratio([0.75])[1] and not logic_bench.worst_ratio([0.75], logic_bench.TRIM_TERMS)[1]


@pytest.mark.parametrize("ratios", [[], [1.0, np.nan], [1.0, -1.0], [0.0]])
def test_garbled_code_errors_fail(ratios):
    with pytest.raises(measure.MeasurementError):
        logic_bench.worst_ratio(ratios)


# Review R4: at half KVCO the exact code is 64, clamped to 63.
def test_code_63_at_half_kvco_keeps_the_loop_gain_inside_the_allowance():
    kvco = 0.5 * 146e6 * 16
    assert logic_bench.ideal_code(FITS, kvco, 16) == pytest.approx(64)
    assert logic_bench.loop_gain_ratio(FITS, 63, kvco, 16) == pytest.approx(63 / 64)
    assert logic_bench.worst_ratio([logic_bench.loop_gain_ratio(FITS, 63, kvco, 16)])[1]
    assert not logic_bench.worst_ratio([logic_bench.loop_gain_ratio(FITS, 63, 0.35 * kvco, 16)])[1]


def test_pump_and_gain_must_be_positive():
    with pytest.raises(measure.MeasurementError):
        logic_bench.ideal_code(FITS, -1e9, 16)
    with pytest.raises(measure.MeasurementError):
        logic_bench.loop_gain_ratio(FITS, 32, 0.0, 16)


# ---- search steps ------------------------------------------------------------------
def preset(begin, length, kind, pump, band=8):
    return {"begin": begin * T, "end": (begin + length) * T, "next": (begin + length + 48) * T,
            "preset": kind, "pump": pump, "band": band}


def calibration(begin, bands):
    steps = [preset(begin + 82 * index, 34, "vmid", 1, band) for index, band in enumerate(bands)]
    count = begin + 82 * len(bands)
    steps += [preset(count, 46, "vpa", 0), preset(count + 174, 46, "vmid", 0), preset(count + 348, 46, "vpb", 0),
              preset(count + 540, 46, "vmid", 1, bands[-1])]
    return steps


def test_search_steps_and_lock_preset_of_one_calibration():
    steps = calibration(25, [8, 12, 10, 9])
    searches = logic_bench.search_steps(steps)
    assert [[step["band"] for step in search] for search in searches] == [[8, 12, 10, 9]]
    assert [step["begin"] for step in logic_bench.lock_presets(steps)] == [steps[-1]["begin"]]


def test_a_restart_begins_a_new_search():
    first = calibration(25, [8, 4])[:3]
    steps = first + calibration(900, [8, 12, 14])
    searches = logic_bench.search_steps(steps)
    assert [[step["band"] for step in search] for search in searches] == [[8, 4], [8, 12, 14]]
    assert len(logic_bench.lock_presets(steps)) == 1


def test_a_search_cut_short_by_the_run_is_kept():
    steps = calibration(25, [8, 4, 2, 1, 0])[:5]
    assert [step["band"] for step in logic_bench.search_steps(steps)[0]] == [8, 4, 2, 1, 0]
    assert logic_bench.lock_presets(steps) == []


# ---- count windows and restarts ----------------------------------------------------
def test_count_window_of_each_preset():
    steps = calibration(25, [8, 12, 10, 9])
    vpa, vmid, vpb, lock = steps[4:]
    assert logic_bench.count_presets(steps, "vmid") == [vmid]
    assert logic_bench.count_window(steps, "vpa", vpa["end"] + 100 * T) is vpa
    assert logic_bench.count_window(steps, "vmid", vmid["end"] + 64 * T) is vmid
    assert logic_bench.count_window(steps, "vpb", vpb["end"] + 1 * T) is vpb


@pytest.mark.parametrize("kind, offset", [("vmid", -10), ("vmid", 129), ("vpa", 200), ("vpb", -300)])
def test_a_time_outside_the_count_window_finds_none(kind, offset):
    steps = calibration(25, [8, 12, 10, 9])
    vmid = steps[5]
    assert logic_bench.count_window(steps, kind, vmid["end"] + offset * T) is None


def test_search_and_lock_presets_hold_no_count_window():
    steps = calibration(25, [8, 12, 10, 9])
    assert logic_bench.count_window(steps, "vmid", steps[0]["end"] + 10 * T) is None
    assert logic_bench.count_window(steps, "vmid", steps[-1]["end"] + 10 * T) is None


def test_middle_edge_of_a_span():
    case = model.Case(n=16)
    begin = case.first_reference + 879 * T + 10e-12
    end = case.first_reference + 897 * T + 10e-12
    assert logic_bench.middle_edge(case, begin, end) == 888
    assert logic_bench.middle_edge(case, begin, begin + 128 * T) == 943


@pytest.mark.parametrize("length", [-5, 0, 1, 2])
def test_a_span_too_short_for_a_restart_fails(length):
    case = model.Case(n=16)
    begin = case.first_reference + 100 * T + 10e-12
    with pytest.raises(logic_bench.CaseError):
        logic_bench.middle_edge(case, begin, begin + length * T)


def test_changes_of_a_word():
    found = events(code0=([0, 5e-9], [0, 1]), code1=([0, 5e-9, 9e-9], [1, 0, 0]))
    assert logic_bench.word_changes(found, "code", 2, 0.0, 1e-8) == [(5e-9, 1)]
    found = events(code0=([0, 5e-9], [0, 1]), code1=([0, 9e-9], [1, 0]))
    assert logic_bench.word_changes(found, "code", 2, 0.0, 1e-8) == [(5e-9, 3), (9e-9, 1)]
    assert logic_bench.word_changes(found, "code", 2, 6e-9, 8e-9) == []
    assert logic_bench.word_changes(found, "code", 2, 5e-9, 1e-8) == [(9e-9, 1)]


def test_changes_of_a_missing_or_reversed_word_fail():
    found = events(code0=([0, 5e-9], [0, 1]))
    with pytest.raises(measure.MeasurementError):
        logic_bench.word_changes(found, "code", 2, 0.0, 1e-8)
    with pytest.raises(measure.MeasurementError):
        logic_bench.word_changes(found, "code", 1, 1e-8, 0.0)


def test_status_fields_of_a_known_word():
    assert logic_bench.status_fields(0x0905) == {"locked": 1, "vctrl_edge": 0, "cal_done": 1, "cal_fail": 0,
                                                 "cause": 0, "state": 9}
    assert logic_bench.status_fields(0x0928) == {"locked": 0, "vctrl_edge": 0, "cal_done": 0, "cal_fail": 1,
                                                 "cause": 2, "state": 9}
    assert logic_bench.status_fields(0x0798)["cause"] == 9
    assert logic_bench.status_fields(np.int64(0x0202))["state"] == 2


@pytest.mark.parametrize("word", [-1, 0x1905, 0x10000, 2.0, True, None, "0x905"])
def test_a_garbled_status_word_fails(word):
    with pytest.raises(measure.MeasurementError):
        logic_bench.status_fields(word)


@pytest.mark.parametrize("found, differ", [
    ({"band": 9, "code": 29, "count_delta": 103}, []),
    ({"band": 9, "code": 30, "count_delta": 101}, []),
    ({"band": 9, "code": 28, "count_delta": 105}, []),
    ({"band": 9, "code": 31, "count_delta": 103}, ["code"]),
    ({"band": 9, "code": 27, "count_delta": 103}, ["code"]),
    ({"band": 9, "code": 29, "count_delta": 100}, ["count_delta"]),
    ({"band": 9, "code": 29, "count_delta": 106}, ["count_delta"]),
    ({"band": 10, "code": 29, "count_delta": 103}, ["band"]),
    ({"band": 8, "code": 32, "count_delta": 0}, ["band", "code", "count_delta"]),
])
def test_calibration_against_the_clean_cold_start(found, differ):
    reference = {"band": 9, "code": 29, "count_delta": 103, "vmid_restart": 636}
    assert logic_bench.calibration_differences(found, reference) == differ


@pytest.mark.parametrize("found, reference", [
    ({"band": 9, "code": 29, "count_delta": 103}, {}),
    ({"band": 9, "code": 29}, {"band": 9, "code": 29, "count_delta": 103}),
    ({"band": 9, "code": None, "count_delta": 103}, {"band": 9, "code": 29, "count_delta": 103}),
    ({"band": 9.0, "code": 29, "count_delta": 103}, {"band": 9, "code": 29, "count_delta": 103}),
    ({"band": True, "code": 29, "count_delta": 103}, {"band": 9, "code": 29, "count_delta": 103}),
])
def test_a_missing_calibration_fails(found, reference):
    with pytest.raises(measure.MeasurementError):
        logic_bench.calibration_differences(found, reference)


# ---- phase error of a span ----------------------------------------------------------
def two_ratio_run(offset=3e-12):
    """An oscillator on 16 x REF, then on 14 x REF from an FB edge near 4 us, FB OFFSET behind REF."""
    first = 1.6e-9
    switch = first + offset + 1250 * T
    time = np.arange(0.0, 8e-6, 10e-12)
    rate = np.where(time < switch, 16, 14) * model.REFERENCE_HZ
    cycles = np.where(time < switch, 16 * model.REFERENCE_HZ * (time - first - offset),
                      16 * 1250 + 14 * model.REFERENCE_HZ * (time - switch))
    edges = first + T * np.arange(int((time[-1] - first) / T))
    fb = edges[1:] + offset
    times = np.concatenate([[0.0], np.column_stack([fb, fb + T / 2]).ravel()])
    levels = np.concatenate([[0], np.tile([1, 0], len(fb))])
    result = {"time": time, "cycles": cycles, "waves": {"freq": rate / 1e9}, "edges": edges,
              "events": {"fb": (times, levels)}}
    return result, switch


def test_phase_error_of_each_span_at_its_own_ratio():
    result, switch = two_ratio_run()
    edges, errors = logic_bench.span_errors(result, 0.2e-6, switch - 0.1e-6, 16)
    assert np.all(edges >= 0.2e-6) and np.all(edges <= switch - 0.1e-6)
    assert np.allclose(errors, 3e-12, atol=0.05e-12)
    edges, errors = logic_bench.span_errors(result, switch + 0.1e-6, 7.9e-6, 14)
    assert len(edges) > 1000 and np.allclose(errors, 3e-12, atol=0.05e-12)
    with pytest.raises(measure.MeasurementError):
        logic_bench.span_errors(result, 0.2e-6, 7.9e-6, 16)


def test_phase_error_of_a_span_fails_reversed_or_without_feedback_edges():
    result, switch = two_ratio_run()
    with pytest.raises(measure.MeasurementError):
        logic_bench.span_errors(result, switch, 0.2e-6, 16)
    with pytest.raises(measure.MeasurementError):
        logic_bench.span_errors(result, 0.2e-6, 0.2e-6 + 0.5 * T, 16)


@pytest.mark.parametrize("errors, worst", [
    (np.r_[np.full(40, 50e-12), np.full(31, 1e-12), -4e-12], 4e-12),
    (np.r_[np.full(40, 50e-12), -4e-12, np.full(31, 1e-12)], 4e-12),
    (np.r_[np.full(40, 50e-12), 3e-12, np.full(30, 1e-12), -2e-12], 3e-12),
    (np.r_[np.full(40, 50e-12), -2e-12, np.full(30, 1e-12), 3e-12], 3e-12),
])
def test_tail_error_is_the_largest_of_the_last_edges_in_either_order(errors, worst):
    assert logic_bench.tail_error(errors) == pytest.approx(worst)


@pytest.mark.parametrize("errors", [np.zeros(31), np.r_[np.zeros(40), np.nan], np.zeros((2, 40))])
def test_a_short_or_garbled_tail_fails(errors):
    with pytest.raises(measure.MeasurementError):
        logic_bench.tail_error(errors)


# ---- oscillator laws --------------------------------------------------------------
def line_surface(kvco=2e9):
    rows = [{"vband": 0.3 + 0.02 * band, "coefficients": [4e9 + 0.2e9 * (band - 8), kvco, 0, 0]} for band in range(16)]
    return {"centre": 0.35, "low": 0.21, "high": 0.49, "bands": rows}


BIAS = {"vlo": 0.21, "vhi": 0.49}


def test_lock_voltage_and_shift():
    surface = line_surface()
    level = surface["bands"][8]["vband"]
    assert logic_bench.lock_voltage(surface, level, 4.1e9) == pytest.approx(0.40, abs=1e-9)
    moved = logic_bench.shifted(surface, 0.03)
    assert logic_bench.lock_voltage(moved, level, 4.1e9) == pytest.approx(0.37, abs=1e-9)
    assert logic_bench.lock_voltage(logic_bench.scaled(surface, 0.5), level, 2.05e9) == pytest.approx(0.40, abs=1e-9)


def test_a_band_that_never_reaches_the_target_is_refused():
    surface = line_surface(kvco=0.0)
    with pytest.raises(logic_bench.CaseError):
        logic_bench.lock_voltage(surface, surface["bands"][8]["vband"], 4.1e9)


@pytest.mark.parametrize("target, path, band", [
    (4.0e9, [(8, "I")], 8),
    (4.9e9, [(8, "H"), (12, "I")], 12),
    (3.1e9, [(8, "L"), (4, "I")], 4),
    (1.5e9, [(8, "L"), (4, "L"), (2, "L"), (1, "L"), (0, "L")], None),
    (9.0e9, [(8, "H"), (12, "H"), (14, "H"), (15, "H")], None),
])
def test_predicted_search_on_evenly_spaced_bands(target, path, band):
    assert logic_bench.predicted_search(line_surface(), BIAS, target) == (path, band)


def test_predicted_search_ends_on_a_high_low_pair():
    # Bands 0.7 GHz apart with a 0.56 GHz window leave gaps: HI in 9 and LO in 10 end in 10.
    rows = [{"vband": 0.3 + 0.02 * band, "coefficients": [4e9 + 0.7e9 * (band - 8), 2e9, 0, 0]} for band in range(16)]
    surface = {"centre": 0.35, "low": 0.21, "high": 0.49, "bands": rows}
    path, band = logic_bench.predicted_search(surface, BIAS, 5.05e9)
    assert path == [(8, "H"), (12, "L"), (10, "L"), (9, "H")] and band == 10


# ---- model hooks that the cases use -------------------------------------------------
def bus_rows(case):
    return [row.split() for row in model.bus_vectors(case).splitlines()]


def address_at(rows, time):
    row = [row for row in rows if float(row[0]) <= time][-1]
    bits = [int(value[0]) for value in reversed(row[1:])]
    return sum(bit << k for k, bit in enumerate(bits[3:7]))


def test_reads_move_the_idle_address():
    case = model.Case(n=16, stop=200e-9, reads=[(20, model.DIVIDER), (30, 5)])
    rows = bus_rows(case)
    edge = [case.first_reference + k * T for k in range(40)]
    assert address_at(rows, edge[15]) == model.STATUS
    assert address_at(rows, edge[20]) == model.DIVIDER
    assert address_at(rows, edge[31]) == 5


def test_the_first_write_follows_the_reset_synchronizer():
    assert model.FIRST_WRITE >= model.RESET_CYCLES + 3
    assert model.register_writes(model.Case(n=8))[0][:2] == (model.FIRST_WRITE, model.DIVIDER)


FITS_DECK = {
    "corner": "tt", "vdd": 0.7,
    "ring": {"cin_f": 20e-15},
    "band_dac": {"vband_v": [0.3 + 0.02 * band for band in range(16)], "tau_fast_s": 8e-9, "tau_slow_s": 300e-9},
    "cp": {"icp_a_per_code": 2e-6, "icp_offset_a": 0.0},
    "alf": {"rp": 2e3, "cp": 1e-12, "r1": 4.9e3, "c1": 40e-12, "a0": 2000.0, "gbw_hz": 800e6, "p2_hz": 2e9,
            "vref_v": 0.35},
    "bias": {"vlo": 0.21, "vmid": 0.35, "vhi": 0.49, "vpa": 0.252, "vpb": 0.448, "preset_ohm": 350.0},
    "pfd": {"reset_delay_s": 40e-12},
}


def held_case(**changes):
    return model.Case(n=16, logic=False, band=9, code=32, pump_on=20e-9, first_reference=3e-9, stop=100e-9,
                      surface=model.linear_oscillator(5e9, 0.35, 2.3e9), **changes)


def test_law_and_skew_reach_the_deck(tmp_path):
    text = model.deck(FITS_DECK, held_case(law="1 - 0.003 * (time > 50n)", skew=-2e-12), tmp_path)
    assert "Bfreq freq 0 V = (1 - 0.003 * (time > 50n)) * max(" in text
    assert "Aup one ref_detector NULL" in text and "Askew ref_d ref_detector skew" in text
    text = model.deck(FITS_DECK, held_case(skew=2e-12), tmp_path)
    assert "Askew ref_d ref_logic skew" in text and "Aup one ref_d NULL" in text
    text = model.deck(FITS_DECK, held_case(), tmp_path)
    assert "Bfreq freq 0 V = max(" in text and "Askew" not in text


def test_the_comparators_read_through_their_input_filter(tmp_path):
    text = model.deck(FITS_DECK, held_case(sense_tau=10e-9), tmp_path)
    assert "Rsense vctrl sense {40000 * rscale}" in text and "Csense sense 0 {2.5e-13 * cscale}" in text
    assert "Aabove [%vd(sense vhi)]" in text and "Abelow [%vd(vlo sense)]" in text
    text = model.deck(FITS_DECK, held_case(sense_tau=0), tmp_path)
    assert "Rsense" not in text and "Aabove [%vd(vctrl vhi)]" in text


def test_no_sequence_of_reads_takes_six_steps():
    longest = 0
    for sequence in itertools.product("HLI", repeat=8):
        path, _ = logic_bench.search_rule(lambda band, step: sequence[step])
        longest = max(longest, len(path))
    assert longest == 5
    path, band = logic_bench.search_rule(lambda band, step: "L" if band > 0 else "I")
    assert [b for b, _ in path] == [8, 4, 2, 1, 0] and band == 0


# ---- listed misses ----------------------------------------------------------------
def outcome(name, passed, error=""):
    result = logic_bench.Outcome(name, "", error=error)
    if not error:
        result.check("held", passed)
    return result


def test_listed_miss_is_left_out_of_the_failures_and_named():
    listed = {"known": "reason"}
    outcomes = [outcome("known", False), outcome("fresh", False), outcome("good", True)]
    assert logic_bench.count_failures(outcomes, listed) == (["fresh"], ["known"], [])


def test_listed_case_that_cannot_run_still_fails():
    listed = {"known": "reason"}
    assert logic_bench.count_failures([outcome("known", False, error="run stopped short")], listed) == (
        ["known"], [], [])


def test_listed_case_that_passes_is_reported():
    listed = {"known": "reason"}
    assert logic_bench.count_failures([outcome("known", True)], listed) == ([], [], ["known"])


def test_every_listed_miss_is_a_case_of_the_bench():
    assert set(logic_bench.LISTED_MISSES) <= set(logic_bench.CASES)


def test_the_review_cases_run_unlisted_and_six_steps_stays_listed():
    review = {"overlap_10pct", "start_while_calibrating", "restart_vmid_count", "restart_division",
              "five_steps_band0", "below_bottom_band", "code_error_m4", "code_error_m8"}
    assert review <= set(logic_bench.CASES)
    assert "six_steps" in logic_bench.LISTED_MISSES


def test_every_case_is_decided_by_exactly_one_run():
    assert len(logic_bench.CASES) == len(set(logic_bench.CASES))
    assert logic_bench.REFERENCE_RUN.cases[0] == "cold_start_n16" and not logic_bench.REFERENCE_RUN.reference


# ---- runs ---------------------------------------------------------------------------
def shared_run(fits, folder, reference):
    found = [logic_bench.Outcome(name, "") for name in ("first", "second")]
    for outcome in found:
        outcome.check("reference seen", reference.get("band") == 9)
    return found


def failing_run(fits, folder):
    raise logic_bench.CaseError("the law never gives the target")


def test_a_run_gives_every_case_its_cpu_and_the_reference():
    run = logic_bench.Run("pair", shared_run, (), ("first", "second"), reference=True)
    outcomes = logic_bench.run_case(run, {}, "unused", {"band": 9})
    assert [outcome.name for outcome in outcomes] == ["first", "second"]
    assert all(outcome.passed and outcome.run == "pair" for outcome in outcomes)
    assert outcomes[0].shared == ("second",) and outcomes[1].shared == ("first",)
    assert not any(outcome.passed for outcome in logic_bench.run_case(run, {}, "unused", {"band": 8}))


def test_a_run_that_cannot_be_set_up_fails_every_case():
    run = logic_bench.Run("pair", failing_run, (), ("first", "second"))
    outcomes = logic_bench.run_case(run, {}, "unused")
    assert [outcome.name for outcome in outcomes] == ["first", "second"]
    assert all(outcome.error == "the law never gives the target" for outcome in outcomes)


def test_a_run_that_decides_other_cases_fails():
    run = logic_bench.Run("pair", shared_run, (), ("first", "third"), reference=True)
    with pytest.raises(logic_bench.CaseError):
        logic_bench.run_case(run, {}, "unused", {"band": 9})


def test_the_cpu_of_a_shared_run_counts_once():
    outcomes = [logic_bench.Outcome(name, "", cpu=cpu, run=run) for name, cpu, run in
                [("a", 70.0, "chain"), ("b", 70.0, "chain"), ("c", 20.0, "alone")]]
    assert logic_bench.runs_cpu(outcomes) == pytest.approx(90.0)
    assert logic_bench.runs_cpu(outcomes[::-1]) == pytest.approx(90.0)

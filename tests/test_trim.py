# ==============================================================================
#  test_trim.py
#  The gain trim's arithmetic and the worst-of choice
# ==============================================================================

import math

import pytest

from ulualf import measure, trim


def line(f_mid, kvco, vmid=0.35):
    """A straight tuning line through F_MID at VMID."""
    return lambda volts: f_mid + kvco * (volts - vmid)


PRESETS = {"vpa": 0.275, "vmid": 0.35, "vpb": 0.425}


def test_count_is_whole_ring_cycles_in_128_reference_cycles():
    assert trim.count(5e9) == 2048
    assert trim.count(5e9 - 1e6) == 2047
    for bad in (0.0, -1e9, math.nan, math.inf):
        with pytest.raises(trim.TrimError):
            trim.count(bad)


def test_nominal_counts_give_code_32():
    # COUNT_DELTA = 94 at N = 16 is the reset K_TRIM's nominal point
    found = {"vpa": 2048 - 94, "vmid": 2048, "vpb": 2048 + 94}
    assert trim.trim(found, 16) == trim.Trim(32, False, 94, 188 * 16 / 94)


def test_half_follows_the_lock_count():
    found = {"vpa": 1900, "vmid": 2000, "vpb": 2060}
    lower = trim.trim(found, 16, lock_count=1950)
    upper = trim.trim(found, 16, lock_count=2030)
    assert (lower.upper, lower.delta, lower.code) == (False, 100, 30)    # round(3008 / 100) = 30
    assert (upper.upper, upper.delta, upper.code) == (True, 60, 50)      # round(3008 / 60) = 50.13
    # The calibration's own lock, 128 N = 2048, lies above C_MID
    assert trim.trim(found, 16).upper


def test_rounds_half_up_like_the_divider():
    # K N / delta = 188 * 8 / 47 = 32 exactly; 188 * 8 / 48 = 31.33; 188 * 8 / 80 = 18.8 -> 19
    assert trim.trim({"vpa": 1000, "vmid": 1047, "vpb": 1100}, 8, lock_count=1010).code == 32
    assert trim.trim({"vpa": 1000, "vmid": 1048, "vpb": 1100}, 8, lock_count=1010).code == 31
    assert trim.trim({"vpa": 1000, "vmid": 1080, "vpb": 1100}, 8, lock_count=1010).code == 19
    # 188 * 8 / 32 = 47 exactly, and 1504 / 96 = 15.67 -> 16: half up
    assert trim.trim({"vpa": 1000, "vmid": 1096, "vpb": 1100}, 8, lock_count=1010).code == 16


def test_limits_and_clamps():
    assert trim.trim({"vpa": 1000, "vmid": 1015, "vpb": 1100}, 8, lock_count=1010).cause == "delta_low"
    assert trim.trim({"vpa": 1000, "vmid": 1000, "vpb": 1100}, 8, lock_count=990).cause == "delta_low"
    assert trim.trim({"vpa": 1000, "vmid": 1200, "vpb": 1300}, 8, lock_count=1010).cause == "delta_high"
    # 1504 / 23 = 65.4: clamped to 63, more than 3 % off, fails; 1504 / 24 = 62.7 -> 63 passes
    assert trim.trim({"vpa": 1000, "vmid": 1023, "vpb": 1100}, 8, lock_count=1010) == \
        trim.Trim(63, False, 23, 1504 / 23, "code_high")
    assert trim.trim({"vpa": 1000, "vmid": 1024, "vpb": 1100}, 8, lock_count=1010).cause == ""
    # K_TRIM 60: 480 / 100 = 4.8 -> clamped to 8, which always fails
    assert trim.trim({"vpa": 1000, "vmid": 1100, "vpb": 1200}, 8, lock_count=1010, k_trim=60).cause == "code_low"


def test_codes_at_locks_on_a_known_line():
    # 5 GHz at VMID, 3.125 GHz/V: counts 1952, 2048, 2144, delta 96 either side, code round(3008 / 96) = 31
    found, trims = trim.codes_at_locks(line(5e9, 3.125e9), PRESETS, 16, {"lock": None, "vlo": 0.25, "vhi": 0.45})
    assert found == {"vpa": 1952, "vmid": 2048, "vpb": 2144}
    assert {label: (t.code, t.upper) for label, t in trims.items()} == \
        {"lock": (31, False), "vlo": (31, False), "vhi": (31, True)}
    # A gain that halves above VMID doubles the upper half's code
    bent = lambda v: 5e9 + (3.125e9 if v < 0.35 else 1.5625e9) * (v - 0.35)
    _, trims = trim.codes_at_locks(bent, PRESETS, 16, {"vlo": 0.25, "vhi": 0.45})
    assert (trims["vlo"].code, trims["vhi"].code) == (31, 63)
    assert trim.lowest_and_highest(trims) == (31, 63)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(trim.TrimError):
        trim.counts(line(5e9, 1.6e9), {"vpa": 0.3, "vmid": 0.35})
    with pytest.raises(trim.TrimError):
        trim.counts(line(5e9, 1.6e9), {"vpa": 0.4, "vmid": 0.35, "vpb": 0.45})
    with pytest.raises(trim.TrimError):
        trim.trim({"vpa": 1000, "vmid": 1050}, 8)
    with pytest.raises(trim.TrimError):
        trim.trim({"vpa": 1000.5, "vmid": 1050, "vpb": 1100}, 8)
    with pytest.raises(trim.TrimError):
        trim.trim({"vpa": 1000, "vmid": 1050, "vpb": 1100}, 7)
    with pytest.raises(trim.TrimError):
        trim.lowest_and_highest({})
    with pytest.raises(trim.TrimError):
        trim.lowest_and_highest({"vlo": trim.Trim(32, False, 10, math.nan, "delta_low")})


def test_worst_of_in_both_orders():
    # One-sided: the largest; two-sided: the nearest a limit
    assert measure.worst_of({"a": 1.2, "b": 1.4}, high=1.5) == ("b", 1.4)
    assert measure.worst_of({"b": 1.4, "a": 1.2}, high=1.5) == ("b", 1.4)
    assert measure.worst_of({"lock": 9.0, "vlo": 6.5, "vhi": 12.0}, low=6, high=14) == ("vlo", 6.5)
    assert measure.worst_of({"vhi": 12.0, "vlo": 13.8, "lock": 9.0}, low=6, high=14) == ("vlo", 13.8)
    # Past a limit counts as worse than near one
    assert measure.worst_of({"in": 6.1, "out": 5.0}, low=6, high=14) == ("out", 5.0)
    assert measure.worst_of({"out": 5.0, "in": 6.1}, low=6, high=14) == ("out", 5.0)
    assert measure.worst_of({"a": -80.0, "b": -71.0}, high=-35) == ("b", -71.0)


def test_worst_of_fails_on_nothing_or_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.worst_of({}, high=1)
    with pytest.raises(measure.MeasurementError):
        measure.worst_of({"a": math.nan, "b": 1.0}, high=2)
    with pytest.raises(measure.MeasurementError):
        measure.worst_of({"a": 1.0}, low=2, high=1)


def test_model_bench_codes_at_the_window_edges():
    from ulualf import benches, model
    fits = {"band_dac": {"vband_v": [0.0]},
            "bias": {"vlo": 0.25, "vpa": 0.275, "vmid": 0.35, "vpb": 0.425, "vhi": 0.45}}
    surface = model.linear_oscillator(5e9, 0.35, 3.125e9, low=0.0, high=0.7)
    counts, trims = benches.edge_trims(fits, surface, 0, 16)
    assert counts == {"vpa": 1952, "vmid": 2048, "vpb": 2144}
    assert [(label, t.code, t.upper) for label, t in trims.items()] == \
        [("lock", 31, False), ("vlo", 31, False), ("vhi", 31, True)]
    # Half the gain doubles every code; a missing preset fails
    _, trims = benches.edge_trims(fits, model.linear_oscillator(5e9, 0.35, 1.5625e9, high=0.7), 0, 16)
    assert {t.code for t in trims.values()} == {63}
    del fits["bias"]["vpb"]
    with pytest.raises(trim.TrimError):
        benches.edge_trims(fits, surface, 0, 16)


def test_row_limits_come_from_the_limits_file(tmp_path):
    from ulualf import corners
    assert corners.row_limits("bandwidth_n16") == (6.0, 14.0)
    low, high = corners.row_limits("peaking_n8")
    assert low == -math.inf and high == 1.5
    with pytest.raises(KeyError):
        corners.row_limits("no_such_row")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "bare"\nfigure = "model.x"\n')
    with pytest.raises(KeyError):
        corners.row_limits("bare", limits=garbled)

# ==============================================================================
#  test_crossings.py
#  Crossing points, derived figures and judgement of kept runs
# ==============================================================================

import math

import pytest

from ulualf import corners, crossings

SS_COLD = corners.corner("ss_cold")
FF_HOT_LOW = corners.corner("ff_hot_low")


# ---- points ------------------------------------------------------------------------
def test_crossing_points_are_served_beside_the_locked_corners():
    assert corners.corner("ss")["temp"] == 125
    assert SS_COLD["process"] == "ss" and SS_COLD["temp"] == -40 and SS_COLD["vdd"] == 0.665
    assert FF_HOT_LOW["process"] == "ff" and FF_HOT_LOW["temp"] == 125 and FF_HOT_LOW["rscale"] == 0.8
    text = corners.header("ff_slow_passives")
    assert "7nm_FF.pm" in text and ".temp -40" in text and ".param rscale=1.2" in text
    assert ".param vdd=0.735" in text and ".param cscale=1.1" in text


def test_locked_corner_has_the_same_devices():
    assert corners.locked_corner("ss_cold") == "ss"
    assert corners.locked_corner("ss_fast_passives") == "ss"
    assert corners.locked_corner("ff_hot_low") == "ff"
    assert corners.locked_corner("tt") == "tt"


def test_an_unknown_point_is_refused():
    with pytest.raises(KeyError):
        corners.corner("sf_cold")
    with pytest.raises(KeyError):
        corners.locked_corner("sf_cold")


# ---- derived figures ----------------------------------------------------------------
def test_pump_offset_is_net_charge_over_pump_current():
    found = crossings.derived("cp", {"q_both_fc": 0.30, "icp_up_code32_ua": 59.0, "icp_dn_code32_ua": 61.0},
                              SS_COLD)
    assert found["pump_offset_ps"] == pytest.approx(5.0, rel=1e-9)
    found = crossings.derived("cp", {"q_both_fc": -0.30, "icp_up_code32_ua": 61.0, "icp_dn_code32_ua": 59.0},
                              SS_COLD)
    assert found["pump_offset_ps"] == pytest.approx(-5.0, rel=1e-9)


def test_pump_with_no_current_fails():
    with pytest.raises(ValueError):
        crossings.derived("cp", {"q_both_fc": 0.1, "icp_up_code32_ua": 0.0, "icp_dn_code32_ua": 0.0}, SS_COLD)


def test_bias_error_is_against_half_the_supply_over_the_scaled_resistor():
    law = 0.5 * 0.665 / (35e3 * 1.2) * 1e6
    found = crossings.derived("bias", {"ibias_cp_ua": 1.05 * law, "ibias_alf_ua": 0.9 * law}, SS_COLD)
    assert found["ibias_law_error_pct_cp"] == pytest.approx(5.0, abs=1e-9)
    assert found["ibias_law_error_pct_alf"] == pytest.approx(-10.0, abs=1e-9)


# ---- judgement ------------------------------------------------------------------------
def rows_of(bench, figures, error=""):
    return crossings.judge(SS_COLD, bench, bench, {"figures": figures, "error": error}, crossings.TARGETS)


def test_each_figure_is_judged_against_its_range():
    rows = rows_of("pfd", {"reset_width_ps": 45.0, "cpu_s": 80.0})
    assert [(row["figure"], row["result"]) for row in rows] == [("reset_width_ps", "pass"), ("cpu_s", "")]
    assert rows_of("pfd", {"reset_width_ps": 81.0})[0]["result"] == "fail"
    assert rows_of("pfd", {"reset_width_ps": 29.0})[0]["result"] == "fail"


@pytest.mark.parametrize("first, second", [(50.0, 56.0), (56.0, 50.0)])
def test_one_bad_figure_of_a_pattern_fails_in_either_order(first, second):
    figures = {f"out_duty_{label}_pct": 50.0 for label in ("f2g5", "f5g", "f8g", "ring_band0")}
    figures.update(out_duty_f5g_skew_pct=first, out_duty_ring_band15_pct=second, power_f5g_uw=30.0)
    rows = rows_of("outbuf", figures)
    failed = [row["figure"] for row in rows if row["result"] == "fail"]
    assert failed == ["out_duty_ring_band15_pct" if second > 55 else "out_duty_f5g_skew_pct"]
    assert "div_out_duty_f5g_pct" not in [row["figure"] for row in rows]


def test_missing_figures_fail():
    rows = rows_of("cmp", {f"ok_{name}": 8.0 for name in ("vhi_plus_3mv", "vhi_minus_3mv", "mid")})
    missing = [row for row in rows if row["figure"] == "ok_*"]
    assert len(missing) == 1 and missing[0]["result"] == "fail" and "4 of 7" in missing[0]["note"]


def test_a_failed_run_is_one_failed_row():
    rows = rows_of("ring_start", {}, error="exit status 1: measure fifth failed")
    assert len(rows) == 1 and rows[0]["result"] == "fail" and "fifth" in rows[0]["note"]


# ---- kept runs -------------------------------------------------------------------------
def keep(folder, bench, out, err, rc):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.out").write_text(out)
    (folder / f"{bench}.err").write_text(err)
    (folder / f"{bench}.rc").write_text(rc)


def test_kept_runs_are_read_and_failures_named(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    keep(tmp_path / "ss_cold", "pfd", "reset_width_ps = 51.0\ncpu_s = 90\n", "", "0\n")
    keep(tmp_path / "ss_cold", "cp", "ibias_ua = 9\n", "run\nerror: ngspice exited with 1\n", "1\n")
    keep(tmp_path / "ss_cold", "alf", "", "", "zero\n")
    keep(tmp_path / "ss_cold", "bias", "nothing here\n", "", "0\n")
    assert crossings.outcome("pfd", "ss_cold") == {"figures": {"reset_width_ps": 51.0, "cpu_s": 90.0}, "error": ""}
    assert "ngspice exited with 1" in crossings.outcome("cp", "ss_cold")["error"]
    assert "unreadable" in crossings.outcome("alf", "ss_cold")["error"]
    assert crossings.outcome("bias", "ss_cold")["error"] == "no figures printed"
    assert crossings.outcome("vpre", "ss_cold")["error"] == "not run"


# ---- command benches ------------------------------------------------------------------
def test_specification_rows_follow_the_locked_corner_of_the_same_devices():
    at_slow = {target.figure: target for target in crossings.spec_targets("jitter", SS_COLD)}
    assert at_slow["rj_rms_ps"].high == 5 and at_slow["rj_rms_ps"].low == -math.inf
    assert crossings.spec_targets("jitter", FF_HOT_LOW) == []
    spur = crossings.spec_targets("pump", FF_HOT_LOW)
    assert [(target.figure, target.high) for target in spur] == [("spur_dbc", -35)]
    assert crossings.spec_targets("cycles", SS_COLD)[0].figure == "correct"


@pytest.mark.parametrize("point", list(corners.CROSSINGS))
def test_range_rows_stand_at_every_crossing_point(point):
    found = {target.figure: (target.low, target.high) for target in
             crossings.spec_targets("oscillator", corners.corner(point))}
    assert found == {"f_low_ghz": (-math.inf, 2.5), "f_high_ghz": (5.0, math.inf), "overlap_min_pct": (10, math.inf)}


# ---- table update ---------------------------------------------------------------------
def row(point, bench, figure, value):
    return dict(point=point, block=bench, bench=bench, figure=figure, value=value, min="", max="", result="pass",
                note="")


def test_update_replaces_only_the_benches_run_and_keeps_their_place():
    kept = [row("ss_cold", "pfd", "reset_width_ps", "51"), row("ss_cold", "alf", "run", ""),
            row("ss_cold", "ring_start", "start_band0_vdd0p50_ps", "178"), row("ff_hot_low", "alf", "gbw_mhz", "777")]
    fresh = [row("ss_cold", "alf", "gbw_mhz", "721"), row("ss_cold", "alf", "dc_gain_db", "75.7"),
             row("ss_fast_passives", "alf", "gbw_mhz", "757")]
    merged = crossings.merge(kept, fresh)
    assert [(r["point"], r["figure"], r["value"]) for r in merged] == [
        ("ss_cold", "reset_width_ps", "51"), ("ss_cold", "gbw_mhz", "721"), ("ss_cold", "dc_gain_db", "75.7"),
        ("ss_cold", "start_band0_vdd0p50_ps", "178"), ("ff_hot_low", "gbw_mhz", "777"),
        ("ss_fast_passives", "gbw_mhz", "757")]
    assert crossings.merge(fresh, kept[:1])[0]["value"] == "721"


def test_a_written_table_reads_back_the_same(tmp_path):
    rows = [row("ss_cold", "alf", "run", ""), dict(row("ff_hot_low", "cp", "cpu_s", "55"), result="",
                                                     note='exit status 1: "quoted", with a comma')]
    crossings.write_table(rows, tmp_path / "table.csv")
    assert crossings.read_table(tmp_path / "table.csv") == rows


def test_a_missing_or_garbled_table_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_table(tmp_path / "none.csv")
    (tmp_path / "plain.csv").write_text("point,block\nss_cold,alf\n")
    with pytest.raises(ValueError):
        crossings.read_table(tmp_path / "plain.csv")
    (tmp_path / "short.csv").write_text("# Generated by ulualf/crossings.py\npoint,block\nss_cold,alf\n")
    with pytest.raises(ValueError):
        crossings.read_table(tmp_path / "short.csv")

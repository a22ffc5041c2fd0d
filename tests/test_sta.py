# ==============================================================================
#  test_sta.py
#  Slack of the synthesised logic from the timer's log
# ==============================================================================

import pytest

from ulualf import sta

CORNERS = ["slow", "fast"]
UNITS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
"""


def report(slow_setup="60.625198", slow_hold="30.826313", fast_setup="96.098351", fast_hold="9.319545",
           order=("slow", "fast"), units=UNITS, finished=True):
    values = {("slow", "setup"): slow_setup, ("slow", "hold"): slow_hold,
              ("fast", "setup"): fast_setup, ("fast", "hold"): fast_hold}
    lines = ["Warning 1212: asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz line 13156, timing group from output port.",
             units]
    for corner in order:
        for check in sta.CHECKS:
            value = values[(corner, check)]
            if value is not None:
                lines.append(f"worst {corner} {check} {value} from counter.value[0]$_DFF_NP0_/QN"
                             f" to counter.value[0]$_DFF_NP0_/D")
    lines.append("          60.63   slack (MET)")
    if finished:
        lines.append(sta.FINISHED)
    return "\n".join(lines) + "\n"


def test_slack_keeps_sign_and_unit():
    slacks = sta.read_report(report(slow_setup="-242.1", fast_hold="0.5"), CORNERS)
    assert slacks["slow"]["setup"][0] == -242.1
    assert slacks["fast"]["hold"][0] == 0.5
    assert slacks["slow"]["setup"][1] == "counter.value[0]$_DFF_NP0_/QN"
    values = sta.figures(slacks)
    assert values["setup_slack_slow_ps"] == -242.1
    assert values["setup_slack_ps"] == -242.1


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_taken_over_both_corners(order):
    values = sta.figures(sta.read_report(report(slow_setup="12.5", fast_setup="-3.25",
                                                slow_hold="-1.5", fast_hold="7.0", order=order), CORNERS))
    assert values["setup_slack_ps"] == -3.25
    assert values["hold_slack_ps"] == -1.5
    assert values["setup_slack_fast_ps"] == -3.25
    assert values["hold_slack_slow_ps"] == -1.5


@pytest.mark.parametrize("slow, fast", [("40.0", "25.0"), ("25.0", "40.0")])
def test_worst_positive_slack_is_the_smaller(slow, fast):
    values = sta.figures(sta.read_report(report(slow_setup=slow, fast_setup=fast), CORNERS))
    assert values["setup_slack_ps"] == 25.0


def test_judge_names_every_negative_figure():
    values = sta.figures(sta.read_report(report(slow_setup="-242.1"), CORNERS))
    assert sta.judge(values) == ["setup_slack_slow_ps = -242.1", "setup_slack_ps = -242.1"]


def test_zero_slack_is_met():
    values = sta.figures(sta.read_report(report(fast_hold="0.000000"), CORNERS))
    assert sta.judge(values) == []


def test_missing_slack_line_fails():
    with pytest.raises(sta.StaError, match="no hold slack at the fast corner"):
        sta.read_report(report(fast_hold=None), CORNERS)


@pytest.mark.parametrize("value", ["N/A", "INF", "nan", "12.5ps", ""])
def test_garbled_slack_fails(value):
    with pytest.raises(sta.StaError, match="slack line not read"):
        sta.read_report(report(slow_setup=value), CORNERS)


def test_untimed_check_fails():
    with pytest.raises(sta.StaError, match="no setup path is timed"):
        sta.read_report(report(slow_setup="none"), CORNERS)


def test_unknown_corner_fails():
    with pytest.raises(sta.StaError, match="slack line not read"):
        sta.read_report(report() + "worst typical setup 5.0 from a/Q to b/D\n", CORNERS)


def test_repeated_slack_line_fails():
    with pytest.raises(sta.StaError, match="repeated"):
        sta.read_report(report() + "worst slow setup 5.0 from a/Q to b/D\n", CORNERS)


def test_other_time_unit_fails():
    with pytest.raises(sta.StaError, match="time unit"):
        sta.read_report(report(units=UNITS.replace("1ps", "1ns")), CORNERS)


def test_timer_that_stops_early_fails():
    with pytest.raises(sta.StaError, match="stopped before the end"):
        sta.read_report(report(finished=False), CORNERS)


def test_empty_log_fails():
    with pytest.raises(sta.StaError):
        sta.read_report("", CORNERS)


def test_missing_flow_setting_fails():
    text = "CORNERS: slow fast\nPRIMARY_VT_TAG: \n"
    with pytest.raises(sta.StaError, match="PRIMARY_VT_TAG"):
        sta.read_settings(text, ["CORNERS", "PRIMARY_VT_TAG"])


def test_flow_settings_are_read_as_words():
    text = "make: Entering directory\nCORNERS: slow fast\nSLOW_LIB_FILES: /a.lib.gz /b.lib\n"
    values = sta.read_settings(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert values == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/a.lib.gz", "/b.lib"]}


def test_flow_without_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(sta.StaError, match="FLOW_HOME"):
        sta.make(tmp_path, ["synth"], "synth")


def fake_command(monkeypatch, tmp_path, text):
    """Runs main on a stand-in for the flow and the timer that reads TEXT as the timer's log."""
    monkeypatch.setattr(sta, "make", lambda work, targets, name: "")
    monkeypatch.setattr(sta, "settings", lambda work: {"CORNERS": CORNERS})
    monkeypatch.setattr(sta, "analyse", lambda work, settings: sta.read_report(text, settings["CORNERS"]))
    monkeypatch.setattr("sys.argv", ["sta", "--work", str(tmp_path / "work")])


@pytest.mark.parametrize("text, code", [(report(), 0), (report(fast_hold="-0.25"), 1),
                                        (report(fast_hold=None), 2), (report(finished=False), 2)])
def test_exit_code_follows_what_is_printed(monkeypatch, tmp_path, capsys, text, code):
    fake_command(monkeypatch, tmp_path, text)
    with pytest.raises(SystemExit) as stopped:
        sta.main()
        raise SystemExit(0)  # main returns when every slack is met
    assert stopped.value.code == code
    printed = capsys.readouterr().out
    assert (sta.PHRASE in printed) == (code == 1)
    if code == 1:
        assert "hold_slack_fast_ps = -0.25" in printed


def test_command_starts_from_an_empty_work_folder(monkeypatch, tmp_path):
    stale = tmp_path / "work" / "results" / "stale.v"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")
    fake_command(monkeypatch, tmp_path, report())
    seen = []
    monkeypatch.setattr(sta, "make", lambda work, targets, name: seen.append(stale.exists()) or "")
    sta.main()
    assert seen == [False]

# ==============================================================================
#  test_flow.py
#  Figures of the flow bench from the flow's metrics
# ==============================================================================

import json

import pytest

from ulualf import flow

FINAL = {
    "finish__timing__setup__ws": -12.5,
    "finish__timing__hold__ws": 7.25,
    "finish__design__instance__count": 3412,
    "finish__design__instance__area": 512.75,
    "finish__design__die__area": 1348.0,
}
POWER = """
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.58e-05   1.51e-05   9.47e-07   1.02e-04   5.1%
----------------------------------------------------------------
Total                  1.04e-04   9.66e-05   9.94e-07   1.50e-04 100.0%
                          51.5%      48.0%       0.5%
Corner: fast
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Total                  1.75e-04   1.52e-04   5.25e-07   3.00e-04 100.0%

==========================================================================
finish report_design_area
"""
ROUTE = {"detailedroute__route__drc_errors": 3}


def write(tmp_path, final=FINAL, route=ROUTE, power=POWER):
    logs = tmp_path / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    reports = tmp_path / "reports" / flow.DESIGN
    reports.mkdir(parents=True)
    if power is not None:
        (reports / "6_finish.rpt").write_text(power)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    return tmp_path


def test_figures_keep_sign_and_unit(tmp_path):
    values = flow.figures(write(tmp_path))
    assert values["setup_slack_ps"] == -12.5
    assert values["hold_slack_ps"] == 7.25
    assert values["route_violations"] == 3
    assert values["cells"] == 3412
    assert values["power_slow_uw"] == pytest.approx(150.0)
    assert values["power_fast_uw"] == pytest.approx(300.0)


@pytest.mark.parametrize("missing", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(tmp_path, missing):
    final = {key: value for key, value in FINAL.items() if key != missing}
    with pytest.raises(flow.FlowError, match=missing):
        flow.figures(write(tmp_path, final=final))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_2_route.json is missing"):
        flow.figures(write(tmp_path, route=None))


@pytest.mark.parametrize("value", ["N/A", None, True, [1.0]])
def test_metric_that_is_not_a_number_fails(tmp_path, value):
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(write(tmp_path, route={"detailedroute__route__drc_errors": value}))


def test_garbled_report_fails(tmp_path):
    folder = write(tmp_path)
    (folder / "logs" / flow.DESIGN / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(folder)


def test_power_without_corners_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no total power"):
        flow.figures(write(tmp_path, power=POWER.replace("Corner:", "Mode:")))


def test_garbled_power_line_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="power line not read"):
        flow.figures(write(tmp_path, power=POWER.replace("3.00e-04 100.0%", "n/a")))


def test_missing_final_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_finish.rpt is missing"):
        flow.figures(write(tmp_path, power=None))


def test_flow_without_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run(tmp_path / "work")


def fake_flow(**reports):
    """A stand-in for the flow that writes the given reports and a final GDS into its work folder."""
    def run(work):
        write(work, **reports)
        final = work / "results" / flow.DESIGN / "6_final.gds"
        final.parent.mkdir(parents=True)
        final.write_bytes(b"")
    return run


def test_bench_prints_counts_as_integers(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "run", fake_flow())
    printed = {}
    flow.bench(tmp_path / "run", lambda message: None,
               lambda name, value, fmt: printed.update({name: format(value, fmt)}), lambda: 0.0)
    assert printed["route_violations"] == "3"
    assert printed["setup_slack_ps"] == "-12.5"


def test_fractional_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "run", fake_flow(route={"detailedroute__route__drc_errors": 2.5}))
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.bench(tmp_path / "run", lambda message: None, lambda name, value, fmt: None, lambda: 0.0)


def test_bench_starts_from_an_empty_work_folder(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    stale = folder / "orfs" / "results" / "stale.odb"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")

    made = fake_flow()

    def fresh_run(work):
        assert not stale.exists()
        made(work)

    monkeypatch.setattr(flow, "run", fresh_run)
    flow.bench(folder, lambda message: None, lambda name, value, fmt: None, lambda: 0.0)

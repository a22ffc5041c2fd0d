# ==============================================================================
#  flow.py
#  Control logic through the stock OpenROAD flow
# ==============================================================================
"""The flow bench: flow/run places and routes ulualf_ctrl at the kit's slow and
fast library corners in one timer run, and the figures come from the flow's own
metrics. A stage that stops, a missing report or a missing metric fails."""

import json
import os
import pathlib
import shutil
import subprocess

from .corners import ROOT

SCRIPT = ROOT / "flow" / "run"
DESIGN = pathlib.Path("asap7") / "ulualf_ctrl" / "base"
CORES = 1

# metric of each figure, and the report that holds it
FIGURES = {
    "setup_slack_ps": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ps": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "cells": ("6_report.json", "finish__design__instance__count"),
    "area_um2": ("6_report.json", "finish__design__instance__area"),
    "die_area_um2": ("6_report.json", "finish__design__die__area"),
}
COUNTS = ("route_violations", "cells")


class FlowError(Exception):
    pass


def run(work, cores=CORES):
    """Runs the flow into WORK; its whole log lands in WORK/flow.log."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_WORK=str(work), FLOW_CORES=str(cores))
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    result = subprocess.run([str(SCRIPT)], env=environment, cwd=ROOT, capture_output=True, text=True)
    (work / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise FlowError(f"the flow stopped with exit {result.returncode}:\n{tail}")


def metric(logs, report, name):
    path = pathlib.Path(logs) / report
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise FlowError(f"{path} is not JSON: {exc}") from exc
    if name not in metrics:
        raise FlowError(f"{path} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {name} is {value!r}, not a number")
    return float(value)


def corner_power(reports):
    """Total power at each library corner from the flow's final report, in W."""
    path = pathlib.Path(reports) / "6_finish.rpt"
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        first = lines.index("finish report_power")
    except ValueError:
        raise FlowError(f"{path} has no power section") from None
    found, corner = {}, None
    for line in lines[first + 1:]:
        if line.startswith("====="):
            break
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif line.startswith("Total") and corner:
            words = line.split()
            try:
                found[corner] = float(words[4])
            except (IndexError, ValueError):
                raise FlowError(f"{path}: power line not read: {line!r}") from None
            corner = None
    if not found:
        raise FlowError(f"{path} gives no total power for any corner")
    return found


def figures(work):
    logs = pathlib.Path(work) / "logs" / DESIGN
    values = {name: metric(logs, report, key) for name, (report, key) in FIGURES.items()}
    for corner, watts in corner_power(pathlib.Path(work) / "reports" / DESIGN).items():
        values[f"power_{corner}_uw"] = watts * 1e6
    return values


def bench(folder, log, figure, process_cpu):
    began = process_cpu()
    work = pathlib.Path(folder) / "orfs"
    # The flow's make skips stages whose files look up to date, and it does
    # not see a change of its settings, so every run starts from nothing.
    if work.exists():
        shutil.rmtree(work)
    log(f"flow: {SCRIPT} into {work}")
    run(work)
    values = figures(work)
    for name, value in values.items():
        if name in COUNTS:
            if not value.is_integer():
                raise FlowError(f"{name} is {value}, not a count")
            figure(name, int(value), "d")
        else:
            figure(name, value, ".6g")
    final = work / "results" / DESIGN / "6_final.gds"
    if not final.is_file():
        raise FlowError(f"{final} is missing")
    figure("cpu_s", process_cpu() - began, ".4g")
    return values

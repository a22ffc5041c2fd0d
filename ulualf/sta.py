# ==============================================================================
#  sta.py
#  Static timing of the synthesised control logic
# ==============================================================================
"""Usage: python3 -m ulualf.sta [--work FOLDER]

Synthesises rtl/ with the flow's own synth stage and times the unrouted netlist
with OpenSTA at the flow's library corners, ideal clocks and no wires. Figures
go to stdout as 'name = value'. Exits 1 on negative slack and 2 when the timing
cannot be read."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from . import flow
from .benches import figure, log, process_cpu
from .corners import BUILD, ROOT

SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = BUILD / "sta"
NETLIST = pathlib.Path("results") / flow.DESIGN / "1_2_yosys.v"
CHECKS = ("setup", "hold")
SETTINGS = ("CORNERS", "PRIMARY_VT_TAG", "DESIGN_NAME", "SDC_FILE")
FINISHED = "sta finished"
PHRASE = "negative slack"

WORST = re.compile(r"worst (?P<corner>\S+) (?P<check>\S+) (?P<slack>\S+)(?: from (?P<start>\S+) to (?P<end>\S+))?")


class StaError(Exception):
    pass


# ---- flow ------------------------------------------------------------------------
def make(work, targets, name):
    """Runs flow/run with TARGETS into WORK on one core; its output lands in WORK/NAME.log."""
    environment = dict(os.environ, FLOW_WORK=str(work), FLOW_CORES="1")
    if not environment.get("FLOW_HOME"):
        raise StaError("FLOW_HOME does not name the OpenROAD flow")
    # Yosys's ABC hangs where TERM is unset or dumb and TMPDIR is long.
    environment["TMPDIR"] = "/tmp"
    result = subprocess.run([str(flow.SCRIPT), *targets], env=environment, cwd=ROOT, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise StaError(f"flow/run {' '.join(targets)} stopped with exit {result.returncode}:\n{tail}")
    return result.stdout


def read_settings(text, names):
    """Values of the flow's print-NAME targets, each a list of words."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise StaError(f"the flow gives no value for {name}")
    return values


def settings(work):
    values = read_settings(make(work, [f"print-{name}" for name in SETTINGS], "settings"), SETTINGS)
    libraries = [f"{corner.upper()}_LIB_FILES" for corner in values["CORNERS"]]
    values.update(read_settings(make(work, [f"print-{name}" for name in libraries], "libraries"), libraries))
    return values


# ---- timing ----------------------------------------------------------------------
def read_report(text, corners):
    """Worst slack in ps of each check at each corner, as {corner: {check: (slack, start, end)}}."""
    if not re.search(rf"^{FINISHED}$", text, re.M):
        raise StaError("sta stopped before the end of its script")
    if not re.search(r"^\s*time 1ps$", text, re.M):
        raise StaError("sta does not report its time unit as 1ps")
    found = {corner: {} for corner in corners}
    for line in text.splitlines():
        if not line.startswith("worst "):
            continue
        match = WORST.fullmatch(line)
        if not match or match["corner"] not in found or match["check"] not in CHECKS:
            raise StaError(f"slack line not read: {line!r}")
        if match["check"] in found[match["corner"]]:
            raise StaError(f"slack line repeated: {line!r}")
        if match["slack"] == "none":
            raise StaError(f"no {match['check']} path is timed at the {match['corner']} corner")
        try:
            slack = float(match["slack"])
        except ValueError:
            raise StaError(f"slack line not read: {line!r}") from None
        if not math.isfinite(slack) or match["start"] is None:
            raise StaError(f"slack line not read: {line!r}")
        found[match["corner"]][match["check"]] = (slack, match["start"], match["end"])
    for corner, checks in found.items():
        for check in CHECKS:
            if check not in checks:
                raise StaError(f"no {check} slack at the {corner} corner")
    return found


def figures(slacks):
    """Slack figures in ps, each corner's first and then the worst over the corners."""
    values = {}
    for corner, checks in slacks.items():
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ps"] = checks[check][0]
    for check in CHECKS:
        values[f"{check}_slack_ps"] = min(checks[check][0] for checks in slacks.values())
    return values


def judge(values):
    """The printed slack figures that are negative."""
    return [f"{name} = {value:.6g}" for name, value in values.items() if value < 0]


def analyse(work, settings):
    netlist = work / NETLIST
    if not netlist.is_file():
        raise StaError(f"{netlist} is missing")
    environment = dict(os.environ, NETLIST=str(netlist))
    environment.update({name: " ".join(words) for name, words in settings.items()})
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                            env=environment, cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / "sta.log").write_text(text)
    if result.returncode:
        tail = "\n".join(text.splitlines()[-10:])
        raise StaError(f"sta stopped with exit {result.returncode}:\n{tail}")
    return read_report(text, settings["CORNERS"])


# ---- command ---------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Static timing of the synthesised control logic")
    parser.add_argument("--work", type=pathlib.Path, default=WORK, help="work folder, emptied first")
    args = parser.parse_args()
    began = process_cpu()
    work = args.work.resolve()
    try:
        # The flow's make skips stages that look up to date, so every run starts from nothing.
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        log(f"sta: synthesis into {work}")
        make(work, ["synth"], "synth")
        slacks = analyse(work, settings(work))
    except (StaError, OSError) as exc:
        log(f"error: {exc}")
        sys.exit(2)
    for corner, checks in slacks.items():
        for check, (slack, start, end) in checks.items():
            log(f"{corner} {check}: {slack:+.2f} ps from {start} to {end}")
    values = figures(slacks)
    for name, value in values.items():
        figure(name, value)
    figure("cpu_s", process_cpu() - began, ".4g")
    failed = judge(values)
    if failed:
        print(f"{PHRASE}: {', '.join(failed)}")
        sys.exit(1)
    print("setup and hold met at every corner")


if __name__ == "__main__":
    main()

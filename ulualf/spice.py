# ==============================================================================
#  spice.py
#  Runs ngspice in a folder of its own and reads what it wrote
# ==============================================================================

import os
import pathlib
import re
import resource
import subprocess
import tempfile
import threading

import numpy as np

from .corners import BSIMCMG_OSDI, BUILD, ROOT

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s*$|\s+(?:targ|trig|from|to|at)\s*=)")
FAILURE = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*could not find|.*unknown subckt"
    r"|.*unknown model|.*fatal"
    r"|.*no such vector|.*not available or has zero length|.*measure .* failed|.*\bfailed!)",
    re.IGNORECASE,
)
PROJECT_OSDI = BUILD / "osdi"


class SimulationFailed(RuntimeError):
    """A run that failed; cpu holds the CPU seconds that ngspice spent on it, where known."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def spiceinit(extra=()):
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {BSIMCMG_OSDI}",
    ]
    for compiled in sorted(PROJECT_OSDI.glob("*.osdi")) if PROJECT_OSDI.is_dir() else []:
        lines.append(f"osdi {compiled}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    lines.extend(extra)
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name="run", allowed=(), timeout=None):
    """Run one deck text in FOLDER; return its figures and the log. Raise on any failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # The run's own CPU comes from wait4, because RUSAGE_CHILDREN would also count
    # other runs that end meanwhile in another thread.
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err, text=True,
                                   env=dict(os.environ, SPICE_ASCIIRAWFILE="0"))
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill())) if timeout else None
        if timer:
            timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        if timer:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout = out.read()
        log = stdout + err.read()
    cpu = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(log)
    if expired.is_set():
        raise SimulationFailed(f"{path}: ngspice ran past {timeout} s", cpu)
    if process.returncode != 0:
        raise SimulationFailed(f"{path}: ngspice exited with {process.returncode}; see {folder / (name + '.log')}", cpu)
    problems = [line for line in log.splitlines() if FAILURE.match(line) and not any(a in line for a in allowed)]
    if problems:
        raise SimulationFailed(f"{path}: {problems[0].strip()} (and {len(problems) - 1} more); see {name}.log", cpu)
    return figures(stdout), log, cpu


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Columns written by 'wrdata' with wr_singlescale: time first, then NAMES in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationFailed(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationFailed(f"{path} has {data.shape[1]} columns, not {len(names) + 1}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def require_stop(time, stop, path="the run"):
    """A transient that ngspice left short of its stop time is a failure."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        reached = time[-1] if len(time) else 0.0
        raise SimulationFailed(f"{path} stopped at {reached * 1e9:.3f} ns of {stop * 1e9:.3f} ns")

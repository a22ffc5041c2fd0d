# ==============================================================================
#  ripple.py
#  Supply ripple that the jitter row allows
# ==============================================================================
"""Usage: python3 -m ulualf.ripple --run "sign-off run, commit abc1234" [--spec DIR ...]
                                  [--corners tt,ss,ff] [--out doc/tables]

Reads the oscillator and model benches' logs at each corner and the jitter
bench's log at the row's corner, each from the first DIR that holds
BENCH/CORNER/command.log (signoff's run folders), and writes ripple.csv and
ripple.rst."""

import argparse
import csv
import pathlib
import sys
import tomllib

import numpy as np

from . import measure, model, noise, oscillator, spice
from .corners import BUILD, LIMITS, ROOT

N = 16
ALF_KEYS = ("a0", "gbw_hz", "p2_hz", "rp", "cp", "r1", "c1")
OFFSETS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)
PER_DECADE = 100  # grid on which the least ripple is sought
SPEC = (BUILD / "signoff" / "ulualf" / "spec",)


class RippleError(ValueError):
    pass


# ==============================================================================
#  Inputs
# ==============================================================================

def read_log(folders, bench, corner):
    """Figures of BENCH at CORNER from the first of FOLDERS that holds its log, and the log's path."""
    for folder in folders:
        path = pathlib.Path(folder) / bench / corner / "command.log"
        if path.is_file():
            found = spice.figures(path.read_text(errors="replace"))
            if not found:
                raise RippleError(f"{path} holds no figures")
            return found, path
    raise RippleError(f"no {bench} log at {corner} in {', '.join(str(folder) for folder in folders)}")


def need(figures, name, where):
    value = figures.get(name)
    if value is None or not np.isfinite(value):
        raise RippleError(f"{where} printed no {name}")
    return float(value)


def loop_from_figures(figures, n=N):
    """The model bench's loop at N after its cold start: the fitted filter, ICP and KVCO."""
    alf = {key: need(figures, f"fit_alf_{key}", "the model bench") for key in ALF_KEYS}
    if min(alf.values()) <= 0:
        raise RippleError("a fitted filter value of the model bench is not positive")
    loop = {"alf": alf, "icp": need(figures, f"icp_n{n}_ua", "the model bench") * 1e-6,
            "kvco": need(figures, f"kvco_n{n}_ghz_per_v", "the model bench") * 1e9, "n": n}
    if loop["icp"] <= 0 or loop["kvco"] <= 0:
        raise RippleError("the model bench's ICP and KVCO must be positive")
    return loop


def closed_loop(loop, offsets):
    offsets = np.asarray(offsets, dtype=float)
    return noise.closed_loop(offsets, model.filter_impedance(loop["alf"], offsets), loop["icp"], loop["kvco"],
                             loop["n"])


def jitter_row(limits=LIMITS):
    """The jitter row's limit in seconds and the corners at which it stands."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    for row in table.get("spec", []):
        if row["name"] == "jitter":
            return float(row["max"]) * 1e-12, list(row.get("corners", []))
    raise RippleError(f"{limits} holds no row jitter")


# ==============================================================================
#  Limit
# ==============================================================================

def corner_limits(oscillator_figures, model_figures, rj, limit):
    """The pushing, the loop and the ripple allowed at OFFSETS and at its least, at one corner."""
    if not oscillator_figures.get("pushing_measured"):
        raise RippleError("the oscillator bench measured no pushing")
    push = need(oscillator_figures, "pushing_mhz_per_mv", "the oscillator bench") * 1e9
    loop = loop_from_figures(model_figures)
    grid = noise.offsets(PER_DECADE)
    allowed = oscillator.ripple_limit(grid, push, closed_loop(loop, grid), rj, limit)
    least = int(np.argmin(allowed))
    listed = oscillator.ripple_limit(np.array(OFFSETS), push, closed_loop(loop, OFFSETS), rj, limit)
    return {"push": push, "band": int(need(oscillator_figures, "pushing_band", "the oscillator bench")),
            "vctrl": need(oscillator_figures, "pushing_vctrl_v", "the oscillator bench"),
            "bandwidth": need(model_figures, f"bw_n{N}_lock_mhz", "the model bench") * 1e6,
            "icp": loop["icp"], "kvco": loop["kvco"], "allowed": listed,
            "least": float(allowed[least]), "least_at": float(grid[least])}


def lines(results, rj, limit, run):
    rows = []
    for index, offset in enumerate(OFFSETS):
        rows.append(dict(offset_hz=f"{offset:g}", **{corner: f"{1e3 * found['allowed'][index]:.3g}"
                                                     for corner, found in results.items()}, run=run))
    rows.append(dict(offset_hz="least", **{corner: f"{1e3 * found['least']:.3g} at {found['least_at'] / 1e6:.3g} MHz"
                                           for corner, found in results.items()}, run=run))
    return rows


def rst_table(title, header, rows):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        text += [("   * - " if index == 0 else "     - ") + cell for index, cell in enumerate(row)]
    return text


def rst(results, rj, limit, rj_corner, run):
    corners = list(results)
    inputs = [
        ["Band searched for 5 GHz, VCTRL there (V)"] + [f"{found['band']}, {found['vctrl']:.4f}"
                                                        for found in results.values()],
        ["Pushing (MHz/mV)"] + [f"{found['push'] / 1e9:.3g}" for found in results.values()],
        ["Model's KVCO and ICP at N = 16 (MHz/mV, uA)"] + [f"{found['kvco'] / 1e9:.3g}, {found['icp'] * 1e6:.3g}"
                                                            for found in results.values()],
        ["Model's bandwidth at N = 16 (MHz)"] + [f"{found['bandwidth'] / 1e6:.3g}" for found in results.values()],
    ]
    ripple = [[f"{offset / 1e6:g} MHz" if offset >= 1e6 else f"{offset / 1e3:g} kHz"]
              + [f"{1e3 * found['allowed'][index]:.3g}" for found in results.values()]
              for index, offset in enumerate(OFFSETS)]
    ripple.append(["Least, at"] + [f"{1e3 * found['least']:.3g} at {found['least_at'] / 1e6:.2g} MHz"
                                   for found in results.values()])
    text = [f".. Generated by ulualf/ripple.py from the {run}; do not edit.", ""]
    text += rst_table(f"Inputs of the ripple limit ({run})", ["Figure"] + corners, inputs)
    text += [""]
    text += rst_table(f"Peak ripple on VDD that brings the jitter to {limit * 1e12:g} ps with {rj * 1e12:.3g} ps of"
                      f" random jitter at {rj_corner} (mV, {run})", ["Ripple frequency"] + corners, ripple)
    return "\n".join(text) + "\n"


def write_csv(rows, path, run):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by ulualf/ripple.py from the {run}; do not edit. Peak ripple on VDD in mV.\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="Supply ripple that the jitter row allows")
    parser.add_argument("--run", required=True, help="the run that made the logs, named in the tables")
    parser.add_argument("--spec", action="append", type=pathlib.Path,
                        help="signoff run folder holding BENCH/CORNER/command.log, searched in order")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "tables")
    args = parser.parse_args()
    folders = args.spec or list(SPEC)
    try:
        limit, row_corners = jitter_row()
        if len(row_corners) != 1:
            raise RippleError("the jitter row must stand at one corner")
        jitter, path = read_log(folders, "jitter", row_corners[0])
        rj = need(jitter, "rj_rms_ps", str(path)) * 1e-12
        results = {}
        for corner in args.corners.split(","):
            found, _ = read_log(folders, "oscillator", corner)
            fitted, _ = read_log(folders, "model", corner)
            results[corner] = corner_limits(found, fitted, rj, limit)
    except (RippleError, measure.MeasurementError, FileNotFoundError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
    write_csv(lines(results, rj, limit, args.run), args.out / "ripple.csv", args.run)
    (args.out / "ripple.rst").write_text(rst(results, rj, limit, row_corners[0], args.run))
    for corner, found in results.items():
        print(f"{corner}: pushing {found['push'] / 1e9:.3g} MHz/mV in band {found['band']}, least ripple"
              f" {1e3 * found['least']:.3g} mV peak at {found['least_at'] / 1e6:.3g} MHz")


if __name__ == "__main__":
    main()

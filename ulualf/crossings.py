# ==============================================================================
#  crossings.py
#  Block benches at the crossing points, judged
# ==============================================================================
"""Usage: python3 -m ulualf.crossings [--points P,...] [--benches B,...] [--command B,...]
                                      [--jobs 2] [--judge-only] [--update] [--table PATH]

Runs every block bench (and any command bench given) once at each crossing
point, each as its own process, keeps its output under build/crossings, judges
the figures against the block targets and writes doc/tables/crossings.csv.
With --update only the rows of the points and benches given are replaced.
The sign-off corners can be given as points too, with a table of their own
(--points tt,ss,ff --table doc/tables/blocks.csv)."""

import argparse
import concurrent.futures
import csv
import dataclasses
import fnmatch
import math
import pathlib
import subprocess
import sys
import tomllib

from . import corners, spice
from .corners import BUILD, ROOT

RUNS = BUILD / "crossings"
TABLE = ROOT / "doc" / "tables" / "crossings.csv"
FIELDS = ["point", "block", "bench", "figure", "value", "min", "max", "result", "note"]

# ---- benches -----------------------------------------------------------------------
# The shortest block bench that shows each block working. The ring start bench
# runs the ring from its latched state in bands 0, 8 and 15 at both ends of
# the op-amp's range, and the outbuf bench measures it in bands 0 and 15.
BLOCK_BENCHES = {
    "pfd":        "pfd",
    "cp":         "cp",
    "alf":        "alf",
    "ring":       "ring_start",
    "band_dac":   "band_dac",
    "outbuf":     "outbuf",
    "div":        "div",
    "cmp":        "cmp",
    "bias":       "bias",
    "vpre":       "vpre",
}
# Bench CPU at ss in seconds, to start the longest runs first
CPU_AT_SS = {"alf": 1120, "band_dac": 603, "cmp": 303, "div": 296, "ring_start": 124, "outbuf": 97, "vpre": 96,
             "pfd": 92, "oscillator": 68, "cp": 55, "bias": 34}


@dataclasses.dataclass(frozen=True)
class Target:
    bench: str
    figure: str                  # name, or a pattern of names
    low: float = -math.inf
    high: float = math.inf
    count: int = 1               # figures the name or pattern must match
    source: str = ""


# ---- targets -------------------------------------------------------------------------
# Derived figures (pump_offset_ps, ibias_law_error_pct_*) come from derived().
# The fastest ring of the sign-off corners is 10.5 GHz (band 15 at 0.7 VDD, ff).
TARGETS = (
    Target("pfd",        "reset_width_ps",            30,    80,  1, "pfd dead-zone pulse"),
    Target("cp",         "icp_error_code*_pct",       -7,    7,   3, "bias and mirror allowance of the gain trim"),
    Target("cp",         "pump_offset_ps",            -10,   10,  1, "pump share of the static phase error"),
    Target("alf",        "gbw_mhz",                   400,   math.inf, 1, "op-amp unity gain at the slow corner"),
    Target("alf",        "dc_gain_db",                40,    math.inf, 1, "op-amp gain"),
    Target("alf",        "preset_error_*_mv",         -0.2,  0.2, 3, "VCTRL 20 ns after a preset"),
    Target("ring_start", "start_band*_ps",            0,     6000, 9, "ring starts from the latched state"),
    Target("band_dac",   "vband_pole_mhz",            0,     2,   1, "output filter pole"),
    Target("band_dac",   "tau_fast_ns",               0,     15,  1, "settling with FAST high"),
    Target("band_dac",   "settle_err_*_mv",           -0.5,  0.5, 2, "VBAND 100 ns after a step"),
    Target("outbuf",     "out_duty_*_pct",            45,    55,  6, "CLK_OUT duty cycle"),
    Target("outbuf",     "power_f5g_uw",              0,     500, 1, "outbuf power budget"),
    Target("div",        "div_ok_m?",                 1,     1,   5, "ratio at M = 4 to 8"),
    Target("div",        "div_ok_1ghz",               1,     1,   1, "ratio at 1 GHz"),
    Target("div",        "div_fmax_ghz",              11.55, math.inf, 1, "1.1 times the fastest ring"),
    Target("div",        "div_power_5g_uw",           0,     500, 1, "div power budget"),
    Target("cmp",        "ok_*",                      8,     8,   7, "correct strobes out of 8"),
    Target("bias",       "ibias_law_error_pct_*",     -7,    7,   2, "I = 0.5 VDD / RB, bias and mirror allowance"),
    Target("vpre",       "*_path_ohm",                0,     450, 3, "preset path resistance"),
    Target("vpre",       "*_error_mv",                -0.2,  0.2, 3, "C1 error at release"),
    Target("vpre",       "*_error_pct",               -0.1,  0.1, 3, "C1 error at release, share of the step"),
)
BIAS_RESISTOR = 35e3


def derived(bench, figures, point):
    """Figures that the targets need and the bench does not print."""
    found = {}
    if bench == "cp" and {"q_both_fc", "icp_up_code32_ua", "icp_dn_code32_ua"} <= figures.keys():
        icp = (figures["icp_up_code32_ua"] + figures["icp_dn_code32_ua"]) / 2
        if icp <= 0:
            raise ValueError(f"pump current at code 32 is {icp:g} uA")
        found["pump_offset_ps"] = 1e3 * figures["q_both_fc"] / icp
    if bench == "bias":
        law = 0.5 * point["vdd"] / (BIAS_RESISTOR * point["rscale"]) * 1e6
        for name in ("ibias_cp_ua", "ibias_alf_ua"):
            if name in figures:
                found[f"ibias_law_error_pct_{name[6:-3]}"] = 100 * (figures[name] / law - 1)
    return found


def spec_targets(bench, point, limits=corners.LIMITS):
    """The specification's rows on a command bench, for the locked corner with the same devices."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    locked = corners.locked_corner(point["name"])
    found = []
    for row in table.get("spec", []):
        name, _, figure = row["figure"].partition(".")
        if name != bench or row.get("stretch") or row.get("at"):
            continue
        if "corners" in row and locked not in row["corners"]:
            continue
        found.append(Target(bench, figure, row.get("min", -math.inf), row.get("max", math.inf), 1,
                            f"specification row {row['name']}"))
    return found


def judge(point, block, bench, outcome, targets):
    """Rows of the table for one bench at one point; a failed run is a failed row."""
    rows = []
    if outcome["error"]:
        return [dict(point=point["name"], block=block, bench=bench, figure="run", value="", min="", max="",
                     result="fail", note=outcome["error"])]
    figures = dict(outcome["figures"])
    figures.update(derived(bench, figures, point))
    for target in targets:
        if target.bench != bench:
            continue
        names = sorted(name for name in figures if fnmatch.fnmatchcase(name, target.figure))
        limits = dict(min="" if target.low == -math.inf else f"{target.low:g}",
                      max="" if target.high == math.inf else f"{target.high:g}")
        for name in names:
            value = figures[name]
            ok = target.low <= value <= target.high
            rows.append(dict(point=point["name"], block=block, bench=bench, figure=name, value=f"{value:.4g}",
                             **limits, result="pass" if ok else "fail", note=target.source))
        if len(names) < target.count:
            rows.append(dict(point=point["name"], block=block, bench=bench, figure=target.figure, value="",
                             **limits, result="fail",
                             note=f"{target.count - len(names)} of {target.count} figures not printed"))
    if "cpu_s" in figures:
        rows.append(dict(point=point["name"], block=block, bench=bench, figure="cpu_s",
                         value=f"{figures['cpu_s']:.4g}", min="", max="", result="", note=""))
    return rows


# ---- runs --------------------------------------------------------------------------
def command(bench, point, block_bench):
    module = "ulualf.blockbench" if block_bench else "ulualf.benches"
    return [sys.executable, "-m", module, bench, "--corner", point]


def run_one(bench, point, block_bench):
    """One bench at one point in a process of its own, its output kept."""
    folder = RUNS / point
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command(bench, point, block_bench), cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}.out").write_text(done.stdout)
    (folder / f"{bench}.err").write_text(done.stderr)
    (folder / f"{bench}.rc").write_text(f"{done.returncode}\n")
    return done.returncode


def outcome(bench, point):
    """Figures and error of a kept run; a run that is missing or garbled is an error."""
    folder = RUNS / point
    paths = [folder / f"{bench}.{suffix}" for suffix in ("out", "err", "rc")]
    if not all(path.is_file() for path in paths):
        return {"figures": {}, "error": "not run"}
    out, err, rc = (path.read_text() for path in paths)
    try:
        code = int(rc.strip())
    except ValueError:
        return {"figures": {}, "error": f"exit status {rc.strip()!r} unreadable"}
    figures = spice.figures(out)
    if code != 0:
        lines = [line.strip() for line in err.splitlines() if line.strip()]
        reason = next((line for line in reversed(lines) if "error" in line.lower()), lines[-1] if lines else "")
        return {"figures": figures, "error": f"exit status {code}: {reason.replace(str(ROOT) + '/', '')}"}
    if not figures:
        return {"figures": {}, "error": "no figures printed"}
    return {"figures": figures, "error": ""}


def read_table(path):
    """Rows of a table that write_table wrote; a missing or garbled table is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist; run every bench once without --update")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by ulualf/crossings.py"):
        raise ValueError(f"{path} does not start with the generator's line")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != FIELDS:
        raise ValueError(f"{path} has the columns {reader.fieldnames}, not {FIELDS}")
    return list(reader)


def merge(kept, rows):
    """KEPT with the rows of every (point, bench) in ROWS replaced by those, in place; new pairs go last."""
    fresh = {}
    for row in rows:
        fresh.setdefault((row["point"], row["bench"]), []).append(row)
    merged, placed = [], set()
    for row in kept:
        key = (row["point"], row["bench"])
        if key not in fresh:
            merged.append(row)
        elif key not in placed:
            merged += fresh[key]
            placed.add(key)
    for key, group in fresh.items():
        if key not in placed:
            merged += group
    return merged


def write_table(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    points = ", ".join(dict.fromkeys(row["point"] for row in rows))
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by ulualf/crossings.py (make crossings) from ngspice runs of the block benches"
                     f" at {points}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="Block benches at the crossing points")
    parser.add_argument("--points", default=",".join(corners.CROSSINGS))
    parser.add_argument("--benches", default=",".join(BLOCK_BENCHES.values()))
    parser.add_argument("--command", default="", help="command benches to run as well, e.g. oscillator,pump")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one ngspice each")
    parser.add_argument("--judge-only", action="store_true", help="judge the kept runs again without running")
    parser.add_argument("--table", type=pathlib.Path, default=TABLE, help="the table to write")
    parser.add_argument("--update", action="store_true",
                        help="replace only the rows of the points and benches given and keep the rest of the table")
    args = parser.parse_args()

    points = [corners.corner(name) for name in args.points.split(",") if name]
    blocks = {bench: block for block, bench in BLOCK_BENCHES.items()}
    benches = [(bench, True) for bench in args.benches.split(",") if bench]
    benches += [(bench, False) for bench in args.command.split(",") if bench]
    for bench, block_bench in benches:
        if block_bench and bench not in blocks:
            parser.error(f"{bench} is not a block bench of the crossings ({', '.join(blocks)})")

    # Runs, longest first
    if not args.judge_only:
        jobs = [(bench, point["name"], block_bench) for point in points for bench, block_bench in benches]
        jobs.sort(key=lambda job: -CPU_AT_SS.get(job[0], 1e4))
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            waiting = {pool.submit(run_one, *job): job for job in jobs}
            for done in concurrent.futures.as_completed(waiting):
                bench, point, _ = waiting[done]
                print(f"{point:<18} {bench:<12} exit {done.result()}", file=sys.stderr, flush=True)

    # Judgement
    rows = []
    for point in points:
        for bench, block_bench in benches:
            targets = TARGETS if block_bench else spec_targets(bench, point)
            rows += judge(point, blocks.get(bench, bench), bench, outcome(bench, point["name"]), targets)
    if args.update:
        rows = merge(read_table(args.table), rows)
    write_table(rows, args.table)
    failed = [row for row in rows if row["result"] == "fail"]
    for row in rows:
        if row["result"]:
            print(f"{row['point']:<18} {row['block']:<9} {row['figure']:<28} {row['value']:>10}"
                  f"  [{row['min']}, {row['max']}]  {row['result']}")
    print(f"{len(failed)} of {sum(1 for row in rows if row['result'])} checks failed; table in {args.table}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

# ==============================================================================
#  start_offset.py
#  Loop runs from the lock voltage and off it
# ==============================================================================
"""Usage: python3 -m ulualf.start_offset [--corner ss] [--offset-mv 3] [--judge-only]

Runs the loop bench twice at one corner, each as its own process: started at its
own lock voltage and OFFSET above it. Prints the move of the residual phase error
beside the move that the lean model predicts from the same two starts."""

import argparse
import concurrent.futures
import subprocess
import sys

from . import measure, spice
from .corners import BUILD, ROOT

RESIDUAL = "residual_phase_error_ps"
MODEL_RESIDUAL = "model_residual_phase_error_ps"
AGREEMENT = 0.20  # the specification's agreement of model and transistors


def moves(nominal, offset):
    """Measured and predicted move of the residual phase error from two loop runs' figures."""
    for label, found in (("nominal", nominal), ("offset", offset)):
        missing = [key for key in (RESIDUAL, MODEL_RESIDUAL, "start_error_mv") if key not in found]
        if missing:
            raise measure.MeasurementError(f"the {label} run printed no {', '.join(missing)}")
    measured = offset[RESIDUAL] - nominal[RESIDUAL]
    predicted = offset[MODEL_RESIDUAL] - nominal[MODEL_RESIDUAL]
    if predicted == 0:
        raise measure.MeasurementError("the model predicts no move, so the runs cannot be compared")
    gap = (measured - predicted) / abs(predicted)
    return {
        "start_apart_mv": offset["start_error_mv"] - nominal["start_error_mv"],
        "measured_move_ps": measured,
        "predicted_move_ps": predicted,
        "move_gap_pct": 100 * gap,
        "move_agrees": int(abs(gap) <= AGREEMENT),
    }


def run_loop(corner, offset_mv, folder):
    """One loop bench run; its output is kept in FOLDER."""
    label = "nominal" if offset_mv == 0 else "offset"
    done = subprocess.run([sys.executable, "-m", "ulualf.benches", "loop", "--corner", corner,
                           "--start-offset-mv", f"{offset_mv:g}"], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{label}.out").write_text(done.stdout)
    (folder / f"{label}.err").write_text(done.stderr)
    if done.returncode != 0:
        tail = done.stderr.strip().splitlines()[-1:] or ["no message"]
        raise spice.SimulationFailed(f"the {label} loop run exited with {done.returncode}: {tail[0]}")


def main():
    parser = argparse.ArgumentParser(description="Loop runs from the lock voltage and off it")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--offset-mv", type=float, default=3.0)
    parser.add_argument("--judge-only", action="store_true", help="compare the kept runs without running")
    args = parser.parse_args()
    folder = BUILD / "start_offset" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not args.judge_only:
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                for done in [pool.submit(run_loop, args.corner, offset, folder) for offset in (0.0, args.offset_mv)]:
                    done.result()
        found = {}
        for label in ("nominal", "offset"):
            path = folder / f"{label}.out"
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing; run without --judge-only first")
            found[label] = spice.figures(path.read_text())
        result = moves(found["nominal"], found["offset"])
    except (spice.SimulationFailed, measure.MeasurementError, FileNotFoundError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
    for label in ("nominal", "offset"):
        print(f"{label}_{RESIDUAL} = {found[label][RESIDUAL]:.4g}")
        print(f"{label}_{MODEL_RESIDUAL} = {found[label][MODEL_RESIDUAL]:.4g}")
        print(f"{label}_start_error_mv = {found[label]['start_error_mv']:.4g}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

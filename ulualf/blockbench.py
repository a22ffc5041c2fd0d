# ==============================================================================
#  blockbench.py
#  Runs one block bench deck at one corner
# ==============================================================================
"""Usage: python3 -m ulualf.blockbench NAME [--corner tt] [--wire 1]

The deck benches/NAME.sp includes corner.spice, which is written beside it in
build/bench/NAME/CORNER with the corner's models, temperature and parameters and
the kit cells, and ip/... files by their path from the project root."""

import argparse
import sys

from . import kitcells, spice
from .corners import BUILD, ROOT, header


FALLBACK = "* fallback options:"


def fallback_deck(text):
    """The deck with its .options line replaced by the one its fallback comment names, or None.

    A deck may carry one line '* fallback options: .options ...', for operating points
    that converge with one set of options at some corners and only with another at
    others. The bench then runs once more with those options after a failed run."""
    lines = text.splitlines()
    fallbacks = [line[len(FALLBACK):].strip() for line in lines if line.startswith(FALLBACK)]
    if not fallbacks:
        return None
    if len(fallbacks) > 1 or not fallbacks[0].startswith(".options "):
        raise ValueError(f"a deck names one '{FALLBACK} .options ...' line at most")
    options = [index for index, line in enumerate(lines) if line.startswith(".options ")]
    if len(options) != 1:
        raise ValueError(f"a deck with a fallback holds one .options line, not {len(options)}")
    lines[options[0]] = fallbacks[0]
    return "\n".join(lines) + "\n"


def run(name, corner="tt", wire=None, quiet=False):
    deck = ROOT / "benches" / f"{name}.sp"
    if not deck.is_file():
        raise FileNotFoundError(f"{deck} does not exist")
    folder = BUILD / "bench" / name / (corner if wire is None else f"{corner}_wire{wire:g}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = kitcells.write(folder / "kit_cells.spice")
    (folder / "corner.spice").write_text(header(corner, wire) + f".include {cells}\n")
    text = deck.read_text()
    fallback = fallback_deck(text)
    try:
        found, log, cpu = spice.run(text, folder, name=name)
        found["fallback_options"] = 0
    except spice.SimulationFailed as failed:
        if fallback is None:
            raise
        # keep the failed run's log beside the fallback run's
        first_log = folder / f"{name}.log"
        if first_log.is_file():
            first_log.replace(folder / f"{name}_first.log")
        print(f"first run failed, run again with the fallback options (log of the first in {name}_first.log):"
              f" {failed}", file=sys.stderr)
        found, log, cpu = spice.run(fallback, folder, name=name)
        found["fallback_options"] = 1
        cpu += failed.cpu
    if not quiet:
        for key, value in found.items():
            print(f"{key} = {value:.6g}")
        print(f"cpu_s = {cpu:.3g}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at one corner")
    parser.add_argument("name")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", type=float)
    args = parser.parse_args()
    try:
        run(args.name, args.corner, args.wire)
    except (spice.SimulationFailed, FileNotFoundError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

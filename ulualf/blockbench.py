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


def run(name, corner="tt", wire=None, quiet=False):
    deck = ROOT / "benches" / f"{name}.sp"
    if not deck.is_file():
        raise FileNotFoundError(f"{deck} does not exist")
    folder = BUILD / "bench" / name / (corner if wire is None else f"{corner}_wire{wire:g}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = kitcells.write(folder / "kit_cells.spice")
    (folder / "corner.spice").write_text(header(corner, wire) + f".include {cells}\n")
    found, log, cpu = spice.run(deck.read_text(), folder, name=name)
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

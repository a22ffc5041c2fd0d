# ==============================================================================
#  pump_sign.py
#  Sign of the pump's correction from the offset bench
# ==============================================================================
"""Usage: python3 -m ulualf.pump_sign [--corner tt]

The offset bench steps FB against REF through the detector, pump and filter in
lock timing. The net charge per cycle must rise as FB comes later, so its slope
and the pump current taken from it are positive. Exits 1 when either is not."""

import argparse
import sys

from . import blockbench, spice

FIGURES = ("charge_slope_fc_per_ps", "icp_ua")


def judge(figures):
    """Messages for each figure of the wrong sign; a missing figure raises KeyError."""
    wrong = []
    for name in FIGURES:
        value = figures[name]
        if not value > 0:
            wrong.append(f"{name} = {value:.6g}")
    return wrong


def main():
    parser = argparse.ArgumentParser(description="Sign of the pump's correction")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        figures = blockbench.run("offset", args.corner, quiet=True)
        wrong = judge(figures)
    except (spice.SimulationFailed, FileNotFoundError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    if wrong:
        print(f"pump corrects with the wrong sign: {', '.join(wrong)}")
        sys.exit(1)
    print("pump corrects with the right sign")


if __name__ == "__main__":
    main()

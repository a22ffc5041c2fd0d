# ==============================================================================
#  edge_trim.py
#  Trim rules screened at the window edges
# ==============================================================================
"""Usage: python3 -m ulualf.edge_trim LOG [LOG ...]

Rebuilds the corner's fits from the figures that a model bench run printed
(its command.log), and gives for N = 8 and 16 the code and the linearised
loop's bandwidth and peaking at the as-trimmed lock and at a lock at VLO and
VHI, under each trim rule below. The half rule is the logic's own and must
reproduce the bench's figures."""

import argparse
import math
import re
import sys

from . import model, trim
from .fits import SURFACE_KEYS

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$", re.M)
ALF_KEYS = ("rp", "cp", "r1", "c1", "a0", "gbw_hz", "p2_hz")
CP_KEYS = ("up_a_per_code", "up_offset_a", "dn_a_per_code", "dn_offset_a")


class ScreenError(ValueError):
    pass


def read_figures(path):
    with open(path) as handle:
        return {name: float(value) for name, value in FIGURE.findall(handle.read())}


def need(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise ScreenError(f"the model bench's log holds no {name}")
    return figures[name]


def fits_from_figures(figures):
    """The fits and the ring surface that the model bench printed."""
    vdd = need(figures, "fit_vdd")
    fits = {
        "vdd": vdd,
        "bias": {key: need(figures, f"fit_bias_{key}") for key in ("vlo", "vpa", "vmid", "vpb", "vhi")},
        "alf": {key: need(figures, f"fit_alf_{key}") for key in ALF_KEYS},
        "cp": {key: need(figures, f"fit_cp_{key}") for key in CP_KEYS},
        "band_dac": {"vband_v": [need(figures, f"fit_band_dac_vband_code{code:02d}_v") for code in range(16)]},
    }
    shares = sorted({int(m.group(1)) for m in map(re.compile(r"fit_ring_f_b00_s(\d+)_hz").match, figures) if m})
    if len(shares) < 2:
        raise ScreenError("the model bench's log holds no ring points")
    bands = []
    for band in range(16):
        bands.append({"vband": need(figures, f"fit_ring_b{band:02d}_vband_v"),
                      "coefficients": [need(figures, f"fit_ring_b{band:02d}_{key}") for key in SURFACE_KEYS
                                       if key in ("c0_hz", "c1_hz_per_v") or f"fit_ring_b{band:02d}_{key}" in figures]})
    surface = {"centre": need(figures, "fit_ring_vc0_v"), "low": shares[0] / 100 * vdd,
               "high": shares[-1] / 100 * vdd, "bands": bands}
    return fits, surface


# ---- rules ---------------------------------------------------------------------------
def rule_half(counts, n, lock_count):
    """The logic's rule: the secant of the half that holds the lock."""
    return trim.trim(counts, n, lock_count).code


def rule_parabola(counts, n, lock_count):
    """The slope of the parabola through the three counts at the lock, placed by the half's secant."""
    low, middle, high = counts["vpa"], counts["vmid"], counts["vpb"]
    half = (high - middle) if lock_count > middle else (middle - low)
    position = (lock_count - middle) / half
    slope = (high - low) / 2 + (high - 2 * middle + low) * position
    if slope <= 0:
        return trim.CODE_MAX
    return min(max(int(math.floor(trim.K_TRIM * n / slope + 0.5)), trim.CODE_MIN), trim.CODE_MAX)


RULES = {"half": rule_half, "parabola": rule_parabola}


def screen(figures, rules=RULES):
    fits, surface = fits_from_figures(figures)
    bias = fits["bias"]
    rows = []
    for n in (8, 16):
        band = int(need(figures, f"band_n{n}"))
        vband = fits["band_dac"]["vband_v"][band]
        frequency_of = lambda volts: float(model.frequency(surface, volts, vband)[0])
        counts = trim.counts(frequency_of, bias)
        locks = {"lock": (None, need(figures, f"vlock_n{n}_v")), "vlo": (bias["vlo"],) * 2,
                 "vhi": (bias["vhi"],) * 2}
        for name, rule in rules.items():
            for label, (counted_at, vlock) in locks.items():
                lock_count = trim.WINDOW_CYCLES * n if counted_at is None else trim.count(frequency_of(counted_at))
                code = rule(counts, n, lock_count)
                if name == "half" and label == "lock":
                    code = int(need(figures, f"code_n{n}"))  # the logic's own code from the cold start
                response = model.loop_response(fits, surface, band, code, vlock, n)
                rows.append({"n": n, "band": band, "rule": name, "lock": label, "code": code,
                             "kvco": response["kvco"], "bw": response["bandwidth"], "peaking": response["peaking"]})
    return rows


def main():
    parser = argparse.ArgumentParser(description="Trim rules screened at the window edges")
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args()
    for path in args.logs:
        figures = read_figures(path)
        print(f"{path}")
        for row in screen(figures):
            printed = figures.get(f"bw_n{row['n']}_{row['lock']}_mhz") if row["rule"] == "half" else None
            check = f"  bench {printed:.4g}" if printed is not None else ""
            print(f"  N = {row['n']:2d} band {row['band']:2d} {row['rule']:<9} {row['lock']:<5} code {row['code']:2d}"
                  f"  KVCO {row['kvco'] / 1e9:.3f} GHz/V  bw {row['bw'] / 1e6:6.3f} MHz"
                  f"  peaking {row['peaking']:.3f} dB{check}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

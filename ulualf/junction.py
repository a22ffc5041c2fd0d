# ==============================================================================
#  junction.py
#  Junction areas and perimeters of every transistor line
# ==============================================================================

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---- kit geometry ----------------------------------------------------------------
FIN_PITCH   = 27e-9
FIN_WIDTH   = 6.5e-9
GATE_PITCH  = 54e-9
MIN_LENGTH  = 21e-9
SHORTEST    = 20e-9    # the kit's own cells

# BSIM-CMG's defaults, which apply because the kit's cards leave the junction
# section empty
CJ          = 5e-4     # F/m^2
CJSW        = 5e-10    # F/m
PB          = 1.0      # V, bottom and sidewall alike
MJ          = 0.5
MJSW        = 0.33

FILES = ("ip/*.spice", "benches/*.sp")
NAMES = ("asej", "adej", "psej", "pdej")


# ---- geometry ----------------------------------------------------------------------
# A long gate stretches its own gate pitch, so the diffusion between two gates
# stays at the kit's pitch less the minimum length whatever the drawn length.
# The gate-side edge is counted in the perimeter because BSIM-CMG's own
# gate-edge term (CJSWGS) is zero by default.
def region(nfin):
    """Area and perimeter of one merged diffusion strip across nfin fins."""
    if nfin < 1:
        raise ValueError(f"nfin {nfin} is below one fin")
    width = (nfin - 1) * FIN_PITCH + FIN_WIDTH
    length = GATE_PITCH - MIN_LENGTH
    return width * length, 2 * (width + length)


def strips(fingers):
    """Diffusion strips on the source and drain side of a device of so many fingers.

    Odd fingers share their strips evenly, and even fingers put the extra strip
    on the source."""
    if fingers < 1:
        raise ValueError(f"nf {fingers} is below one finger")
    drain = (fingers + 1) // 2
    return fingers + 1 - drain, drain


def geometry(nfin, fingers=1, length=MIN_LENGTH):
    if length < SHORTEST - 1e-12:
        raise ValueError(f"drawn length {length:g} m is below the kit's {SHORTEST:g} m")
    area, perimeter = region(nfin)
    source, drain = strips(fingers)
    return {"asej": source * area, "adej": drain * area, "psej": source * perimeter, "pdej": drain * perimeter}


def capacitance(nfin, reverse=0.0):
    """Junction capacitance of one merged strip at a reverse bias, in farads.

    The defaults carry no temperature coefficient, so only the bias differs
    between corners."""
    area, perimeter = region(nfin)
    return CJ * area / (1 + reverse / PB) ** MJ + CJSW * perimeter / (1 + reverse / PB) ** MJSW


# ---- netlist lines -----------------------------------------------------------------
SIZE = re.compile(r"(?<![\w.])(nfin|nf|l)\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)")
JUNCTION = re.compile(r"\s+(asej|adej|psej|pdej)\s*=\s*\S+", re.I)
MODEL = re.compile(r"[np]mos_[a-z]*vt")
SCALE = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12}


def number(text, unit):
    try:
        return float(text) * SCALE[unit.lower()]
    except (KeyError, ValueError):
        raise ValueError(f"size {text}{unit} is not a number with a known unit")


def sizes(line):
    found = {}
    for name, value, unit in SIZE.findall(line):
        found[name.lower()] = number(value, unit)
    if "nfin" not in found or "l" not in found:
        raise ValueError(f"transistor without nfin and l: {line}")
    fins, fingers = found["nfin"], found.get("nf", 1.0)
    if fins != int(fins) or fingers != int(fingers):
        raise ValueError(f"fins and fingers must be whole: {line}")
    return int(fins), int(fingers), found["l"]


def text(nfin, fingers, length):
    values = geometry(nfin, fingers, length)
    return " ".join(f"{name}={values[name]:.4g}" for name in NAMES)


def is_transistor(line):
    words = line.split("$", 1)[0].split()
    return bool(words) and words[0][0] in "Nn" and any(MODEL.fullmatch(word) for word in words[1:])


def annotate(line):
    """The line with its junction parameters written from its sizes, comments kept."""
    if not is_transistor(line):
        return line
    body, comment = (line.split("$", 1) + [None])[:2]
    bare = JUNCTION.sub("", body.rstrip())
    fins, fingers, length = sizes(bare)
    written = f"{bare} {text(fins, fingers, length)}"
    if comment is None:
        return written
    gap = len(body) - len(body.rstrip())
    return f"{written}{' ' * max(gap, 3)}${comment}"


def stale(line):
    """Why the line's junction parameters differ from its sizes, or None."""
    if not is_transistor(line):
        return None
    body = line.split("$", 1)[0]
    fins, fingers, length = sizes(JUNCTION.sub("", body))
    given = {name.lower(): value for name, value in re.findall(r"(?<![\w.])(asej|adej|psej|pdej)\s*=\s*(\S+)", body, re.I)}
    wanted = geometry(fins, fingers, length)
    for name in NAMES:
        if name not in given:
            return f"{name} missing"
        if abs(float(given[name]) - wanted[name]) > 1e-3 * wanted[name]:
            return f"{name}={given[name]} where the sizes give {wanted[name]:.4g}"
    return None


def paths():
    return sorted(path for pattern in FILES for path in ROOT.glob(pattern))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ulualf.junction")
    parser.add_argument("--update", action="store_true", help="rewrite the junction parameters in place")
    parser.add_argument("--per-fin", action="store_true", help="print the capacitance per fin")
    args = parser.parse_args(argv)
    if args.per_fin:
        supplies = {"ss": 0.665, "tt": 0.70, "ff": 0.735}
        print("nfin  aF/fin at 0 V  " + "  ".join(f"at VDD {name} ({vdd:.3f} V)" for name, vdd in supplies.items()))
        for nfin in (1, 2, 4, 8, 16, 32, 64):
            row = [capacitance(nfin)] + [capacitance(nfin, vdd) for vdd in supplies.values()]
            print(f"{nfin:4d}  " + "  ".join(f"{value / nfin * 1e18:13.2f}" for value in row))
        return 0
    faults = []
    for path in paths():
        lines = path.read_text().splitlines(keepends=True)
        if args.update:
            path.write_text("".join(annotate(line.rstrip("\n")) + "\n" for line in lines))
            continue
        for number_, line in enumerate(lines, 1):
            reason = stale(line.rstrip("\n"))
            if reason:
                faults.append(f"{path.relative_to(ROOT)}:{number_}: {reason}")
    for fault in faults:
        print(fault)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

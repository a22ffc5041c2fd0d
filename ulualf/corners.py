# ==============================================================================
#  corners.py
#  Sign-off corners, crossing points and their ngspice headers
# ==============================================================================

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ulualf.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
BSIMCMG_OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
BUILD = ROOT / "build"

# ---- crossing points ----------------------------------------------------------------
# Points inside the specification's ranges that the locked corners do not reach:
# devices, supply, temperature and passives pulled apart. Block benches run here
# once, outside sign-off (make crossings).
CROSSINGS = {
    "ss_cold":          {"process": "ss", "vdd": 0.665, "temp": -40.0, "rscale": 1.2, "cscale": 1.1, "wire": 1.0},
    "ff_hot_low":       {"process": "ff", "vdd": 0.665, "temp": 125.0, "rscale": 0.8, "cscale": 0.9, "wire": 1.0},
    "ff_slow_passives": {"process": "ff", "vdd": 0.735, "temp": -40.0, "rscale": 1.2, "cscale": 1.1, "wire": 1.0},
    "ss_fast_passives": {"process": "ss", "vdd": 0.665, "temp": 125.0, "rscale": 0.8, "cscale": 0.9, "wire": 1.0},
}


def corners():
    """The corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table["corner"]:
        params = corner.get("params", {})
        found[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "rscale": float(params["rscale"]),
            "cscale": float(params["cscale"]),
            "wire": float(params["wire"]),
        }
    return found


def row_limits(name, limits=LIMITS):
    """(min, max) of the specification's row NAME, infinite where the row has no bound."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    for row in table.get("spec", []):
        if row["name"] == name:
            if "min" not in row and "max" not in row:
                raise KeyError(f"row {name!r} has no limit")
            return float(row.get("min", float("-inf"))), float(row.get("max", float("inf")))
    raise KeyError(f"no row {name!r} in {pathlib.Path(limits).name}")


def corner(name):
    """A locked corner or a crossing point, by name."""
    table = corners()
    if name in table:
        return dict(table[name], name=name)
    if name in CROSSINGS:
        return dict(CROSSINGS[name], name=name)
    raise KeyError(f"no corner {name!r} in {LIMITS.name} or among the crossing points;"
                   f" the corners are {', '.join(table)} and the crossing points {', '.join(CROSSINGS)}")


def locked_corner(name):
    """The locked corner with the same devices as NAME (NAME itself when it is locked)."""
    table = corners()
    if name in table:
        return name
    process = corner(name)["process"]
    for locked, point in table.items():
        if point["process"] == process:
            return locked
    raise KeyError(f"no locked corner has the {process} devices of {name!r}")


def header(name, wire=None):
    """The .include, .temp and .param lines of one corner, as signoff writes them."""
    point = corner(name)
    if wire is not None:
        point["wire"] = float(wire)
    model = MODELS / f"7nm_{point['process'].upper()}.pm"
    if not model.is_file():
        raise FileNotFoundError(f"model card {model} is missing")
    return "\n".join([
        f"* {name}",
        f".include {model}",
        ".option seed=1",
        f".temp {point['temp']:g}",
        f".param vdd={point['vdd']:g}",
        f".param rscale={point['rscale']:g}",
        f".param cscale={point['cscale']:g}",
        f".param wire={point['wire']:g}",
        "",
    ])


def from_environment():
    """The corner that signoff set for a command bench."""
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WIRE"):
        if not os.environ.get(key):
            raise KeyError(f"{key} is not set; run the bench through signoff or give --corner")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "rscale": float(os.environ["SIGNOFF_RSCALE"]),
        "cscale": float(os.environ["SIGNOFF_CSCALE"]),
        "wire": float(os.environ["SIGNOFF_WIRE"]),
    }

# ==============================================================================
#  corners.py
#  Sign-off corners and the ngspice header of each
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


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"no corner {name!r} in {LIMITS.name}; the corners are {', '.join(table)}")
    return dict(table[name], name=name)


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

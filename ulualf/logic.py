# ==============================================================================
#  logic.py
#  Icarus and d_cosim runs of the control logic
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

from . import spice
from .corners import BUILD, ROOT

RTL = ROOT / "rtl"
BENCHES = ROOT / "benches" / "logic"
COSIM_WRAPPER = ROOT / "model" / "ulualf_ctrl_cosim.sv"
COSIM_VVP = BUILD / "rtl" / "ulualf_ctrl.vvp"
COSIM_DECK = ROOT / "tests" / "cases" / "ulualf_ctrl_cosim.cir"
COSIM_TRIM_DECK = ROOT / "tests" / "cases" / "ulualf_ctrl_cosim_trim.cir"
DECK_VVP = "build/rtl/ulualf_ctrl.vvp"


class LogicBenchFailed(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} is not installed or not on PATH")
    return path


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise FileNotFoundError(f"no SystemVerilog sources in {RTL}")
    return found


def compile_design(top_files, output, top=None):
    """Compile TOP_FILES with the RTL into OUTPUT with iverilog -g2012, elaborating TOP alone if given."""
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    for path in top_files:
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")
    command = [tool("iverilog"), "-g2012", "-o", str(output), *(["-s", top] if top else []),
               *map(str, top_files), *map(str, sources())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise LogicBenchFailed(f"iverilog failed on {top_files[0]}:\n{done.stdout}{done.stderr}")
    return output


def simulate(vvp):
    done = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise LogicBenchFailed(f"vvp exited with {done.returncode} on {vvp}:\n{log}")
    return log


def counts(text, names):
    """The integer figures NAMES from a bench's output, each printed exactly once as 'name = N'."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise LogicBenchFailed(f"expected one line '{name} = N' in the bench output, found {len(values)}")
        found[name] = int(values[0])
    return found


# ---- benches ------------------------------------------------------------------
def reset_unknowns(folder=None):
    """Unknown output bits of ulualf_ctrl seen during and after reset (reset testbench)."""
    folder = pathlib.Path(folder or BUILD / "logic")
    vvp = compile_design([BENCHES / "reset_tb.sv"], folder / "reset_tb.vvp")
    log = simulate(vvp)
    (folder / "reset_tb.log").write_text(log)
    return counts(log, ["reset_unknowns"])["reset_unknowns"]


def unit_bench(folder=None):
    """Failures and cases of the unit testbench around the behavioural loop."""
    folder = pathlib.Path(folder or BUILD / "logic")
    vvp = compile_design([BENCHES / "ctrl_tb.sv"], folder / "ctrl_tb.vvp")
    log = simulate(vvp)
    (folder / "ctrl_tb.log").write_text(log)
    return counts(log, ["failures", "cases"])


def trim_bench(folder=None):
    """Failures and cases of the gain trim testbench."""
    folder = pathlib.Path(folder or BUILD / "logic")
    vvp = compile_design([BENCHES / "gain_trim_tb.sv"], folder / "gain_trim_tb.vvp", top="gain_trim_tb")
    log = simulate(vvp)
    (folder / "gain_trim_tb.log").write_text(log)
    return counts(log, ["failures", "cases"])


# ---- d_cosim ------------------------------------------------------------------
def build_cosim(output=COSIM_VVP):
    return compile_design([COSIM_WRAPPER], output)


def cosim_run(folder, deck=COSIM_DECK):
    """Run a d_cosim deck of the wrapper in FOLDER; return its measured figures."""
    tool("ngspice")
    vvp = build_cosim()
    text = pathlib.Path(deck).read_text()
    if DECK_VVP not in text:
        raise LogicBenchFailed(f"{deck} does not name {DECK_VVP}")
    figures, _, _ = spice.run(text.replace(DECK_VVP, str(vvp)), folder, name="cosim")
    return figures


def bus_value(figures, prefix, width, vdd=0.7):
    """The unsigned value of bits PREFIX0 to PREFIX(WIDTH-1), each read back in volts."""
    value = 0
    for bit in range(width):
        level = figures[f"{prefix}{bit}"]
        if abs(level) < 0.1 * vdd:
            continue
        if abs(level - vdd) < 0.1 * vdd:
            value |= 1 << bit
            continue
        raise LogicBenchFailed(f"{prefix}{bit} reads {level} V, neither low nor high")
    return value


# ---- command line -------------------------------------------------------------
def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m ulualf.logic")
    parser.add_argument("bench", choices=["unit", "trim", "reset"])
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args(argv)
    if arguments.bench in ("unit", "trim"):
        bench = unit_bench if arguments.bench == "unit" else trim_bench
        figures = bench(arguments.folder)
        for name, value in figures.items():
            print(f"{name} = {value}")
        if figures["failures"]:
            print(f"{arguments.bench} testbench: {figures['failures']} failures in {figures['cases']} cases")
            raise SystemExit(1)
    else:
        print(f"reset_unknowns = {reset_unknowns(arguments.folder)}")


if __name__ == "__main__":
    main()

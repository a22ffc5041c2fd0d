# ==============================================================================
#  benches.py
#  Command benches of the sign-off configuration
# ==============================================================================
"""Usage: python3 -m ulualf.benches BENCH [--corner NAME] [--behavioural BLOCKS] [--start-offset-mv MV]
       python3 -m ulualf.benches loop --corner NAME --model-only

Under signoff the corner, header and cell netlist come from SIGNOFF_* and the
run folder is SIGNOFF_DIR. Alone, --corner picks a corner of the locked limits
or a crossing point, and the blocks come from ip/. Figures go to stdout as
'name = value'; all else goes to stderr. Any failed or short simulation exits
non-zero."""

import argparse
import dataclasses
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

from . import corners, fits as block_fits, flow, jitter, logic, logic_bench, loop, measure, mismatch, model, oscillator, pump, spice, trim
from .corners import BUILD, ROOT

# ---- lock points -----------------------------------------------------------------
# Band, VCTRL guess and KVCO at which the ring gives N x 312.5 MHz, for each wire
# load: the band in which the band search ends on the oscillator bench's tuning
# curves, and a voltage 5 mV below that bench's lock point, near where the
# cycles bench's free-running start comes within tolerance. With wire = 2 the
# ring runs about 3 % slower, so the search can end one band higher. The loop
# bench brackets the exact start voltage on transistors around the guess, and
# the cycles bench corrects its start on transistors whenever its start error
# exceeds the tolerance.
#
# Under n8, the band where the search ends at N = 8 (2.5 GHz) and the lock voltage
# there, from the model bench's cold start at N = 8 (band_n8 and vlock_n8_v of
# signoff sim at commit 7fdc57c). The pump and mismatch benches take the trimmed
# codes there and check on their own ring runs that the band holds 128 N.
LOCK_POINTS = {
    "tt": {1: {"band": 9,  "vctrl": 0.338, "kvco": 2.01e9,
               "n8": {"band": 2, "vctrl": 0.367}},
           2: {"band": 9,  "vctrl": 0.390, "kvco": 1.77e9,
               "n8": {"band": 2, "vctrl": 0.370}}},
    "ss": {1: {"band": 13, "vctrl": 0.381, "kvco": 1.42e9,
               "n8": {"band": 4, "vctrl": 0.362}},
           2: {"band": 14, "vctrl": 0.280, "kvco": 1.66e9,
               "n8": {"band": 4, "vctrl": 0.392}}},
    "ff": {1: {"band": 6,  "vctrl": 0.316, "kvco": 2.26e9,
               "n8": {"band": 0, "vctrl": 0.320}},
           2: {"band": 6,  "vctrl": 0.341, "kvco": 2.22e9,
               "n8": {"band": 0, "vctrl": 0.314}}},
}
# The operating point goes straight to source stepping where gmin stepping fails
# (26 s of CPU at tt, against 3 s), and the other way round at ff, where source
# stepping alone fails after 10 s and gmin stepping succeeds in 7 s.
SOURCE_STEPPING = {"tt": True, "ss": True, "ff": False}
PHASE_STEP = 100e-12
# Reference cycles in lock before the step. The pump's enable kick, which the model
# with VREF fixed does not carry, left the transistor loop at -7.6 and -10.9 ps
# after six cycles at tt and ss, and at -0.3 and -3.0 ps after twelve.
LOCK_CYCLES = 12
AFTER_STEP = 64 * loop.REFERENCE_PERIOD  # the run ends 64 reference cycles after the step
CYCLES_HALF = 5
CYCLE_OFFSET = 20e-12
START_TRIES = 3
# CPU of a loop run at each corner, from the sign-off's budget; ff is the settling run
LOOP_CPU_BUDGET = {"tt": 18 * 60.0, "ss": 17 * 60.0, "ff": 12 * 60.0}


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value, fmt=".6g"):
    print(f"{name} = {value:{fmt}}", flush=True)


def setup_from_arguments(args):
    if os.environ.get("SIGNOFF_DIR") and not args.corner:
        point = corners.from_environment()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = [pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()]
    else:
        name = args.corner or "tt"
        point = corners.corner(name)
        label = name + (f"_behavioural_{args.behavioural.replace(',', '_')}" if args.behavioural else "")
        if getattr(args, "start_offset_mv", None) is not None:
            label += f"_offset_{args.start_offset_mv:g}mv"
        folder = (BUILD / "benches" / args.bench / label).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(name))
        cells = None
    behavioural = {block: {} for block in (args.behavioural.split(",") if args.behavioural else [])}
    if "all" in behavioural:
        behavioural = {block: {} for block in loop.BLOCKS}
    if cells is None:
        cells = [ROOT / "ip" / f"ulualf_{block}.spice" for block in loop.BLOCKS if block not in behavioural]
    for path in [header, *cells]:
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    # A crossing point takes the lock point of the locked corner with its devices
    locked = corners.locked_corner(point["name"])
    lock = LOCK_POINTS.get(locked, {}).get(point["wire"])
    if lock is None:
        raise KeyError(f"no lock point for corner {point['name']} with wire = {point['wire']:g}")
    lock = dict(lock, source_stepping=SOURCE_STEPPING[locked])
    setup = loop.Setup(header=header, cells=cells, folder=folder, vdd=point["vdd"], corner=point["name"],
                       cscale=point["cscale"],
                       max_step=loop.MAX_STEP[locked], band=lock["band"], code=32, ratio=8,
                       behavioural=behavioural)
    offset = getattr(args, "start_offset_mv", None)
    return setup, dict(lock, wire=point["wire"], start_offset=None if offset is None else offset * 1e-3)


def solver_fallbacks(*setups):
    unique = {id(setup): setup for setup in setups}.values()
    names = [name for setup in unique for name in setup.solver_fallbacks]
    for name in names:
        log(f"run {name}: no operating point under KLU; run again with the default solver")
    figure("solver_fallbacks", len(names), "d")


# ---- loop ------------------------------------------------------------------------
# Corners at which the specification's settling run serves in place of the whole
# transistor loop, which would take over 30 minutes there. The cycles bench gives
# the other of the two runs, on transistors alone at every corner.
SETTLING_RUN = {
    "ff": "the whole transistor loop took 37 to 40.6 minutes at ff in the sign-off run on 8 cores,"
          " and did not finish within the bench's 45 minutes in CI",
}


def timed_start(setup, timed, vstart, vsum, label):
    """Self-timed runs from VSTART, each from the start that the one before corrected, until one goes on.

    A run goes on when the figure that timed judges (the start error, or the held
    VCTRL's error in the loop run) is within tolerance of timed.aim."""
    tried, cpu = [], 0.0
    for attempt in range(1, START_TRIES + 1):
        folder, found, spent = loop.timed_run(setup, f"{label}_{attempt}", vstart, vsum, timed)
        cpu += spent
        tried.append((vstart, found["free_hz"]))
        held = f", held VCTRL {found['held_error_v'] * 1e3:.3f} mV from lock" if "held_error_v" in found else ""
        log(f"start VCTRL {vstart:.5f} V: free-running {found['free_hz'] / 1e9:.5f} GHz,"
            f" start error {found['start_error_v'] * 1e3:.3f} mV{held}")
        if "start_retry" not in found:
            return folder, found, vstart, len(tried), cpu
        vstart = timed.corrected(tried, found, setup.target_hz)
    raise measure.MeasurementError(f"no start within {timed.tolerance * 1e3:g} mV in {START_TRIES} runs")


def model_agreement(setup, run, result, pump_on, fb_delay, stop, offset=0.0):
    """The model of the model bench at the corner, from its own lock point with the loop run's REF timing,
    and its largest gap to the run after the step.

    The model takes the run's band, code and divider, its REF timing and PUMP_EN, and
    nothing that the run measured."""
    fits = model.fit_corner(setup)
    surface = model.oscillator(fits)
    folder = pathlib.Path(setup.folder) / "model_step"
    response = model.step_response(fits, surface, folder, run.band, run.code, run.ratio, PHASE_STEP, stop, pump_on,
                                   fb_delay=fb_delay, lock_cycles=LOCK_CYCLES, start_offset=offset)
    np.savetxt(folder / "phase_error.txt", np.column_stack([response["times"], response["errors"]]),
               header="reference edge (s), FB minus REF (s)")

    # From the step on, as a share of the step
    first = result["step_index"]
    stepped = response["times"] > response["step_time"] - loop.REFERENCE_PERIOD / 2
    times, errors = result["times"][first:], result["errors"][first:]
    agreement = measure.step_agreement(times, errors, response["times"][stepped], response["errors"][stepped],
                                       loop.REFERENCE_PERIOD, PHASE_STEP, minimum=len(errors) - 1)
    agreement.update(first_error=float(response["errors"][stepped][0]), fit_cpu=fits["cpu_s"],
                     run_cpu=response["cpu"], residual=measure.residual(response["errors"]),
                     vlock=response["vlock"], kvco=response["kvco"],
                     lock_error=float(np.max(np.abs(response["errors"][~stepped]))) if np.any(~stepped) else 0.0)
    return agreement


def lock_step(start, offset):
    """Timing of the loop run from its bracketed start: cycles in lock, then the step."""
    return loop.LockStep(kvco=start["kvco"], offset=loop.REF_EDGE / 2 - start["ref_delay"], lock=LOCK_CYCLES,
                         step=PHASE_STEP, after=AFTER_STEP, aim=offset or 0.0)


def held_figures(found):
    """The run's lock voltage and the VCTRL that C1 held, from its free-running start."""
    figure("lock_vctrl_v", found["lock_vctrl_v"], ".5f")
    figure("held_vctrl_v", found["held_vctrl_v"], ".5f")
    figure("held_error_mv", found["held_error_v"] * 1e3, ".4g")


def analyse_loop_run(run, timed, found, folder):
    """REF anchor, PUMP_EN time, stop, waves and lock analysis of a loop run in FOLDER."""
    anchor = found["ref_anchor_ns"] * 1e-9
    pump_on = found["pump_at_ns"] * 1e-9
    stop = anchor + timed.finish()
    time_points, waves = loop.read_waves(folder, stop)
    result = loop.lock_analysis(time_points, waves, run.vdd, run.n, pump_on,
                                step_at=timed.step_time(anchor) - loop.REFERENCE_PERIOD / 2)
    if not 0.5 * timed.step < result["first_error"] < 1.5 * timed.step:
        raise measure.MeasurementError(f"the first error after the step reads {result['first_error'] * 1e12:.1f} ps,"
                                       f" so the run's step is not where the timing of {timed.lock} cycles in lock"
                                       " puts it")
    return anchor, pump_on, stop, time_points, waves, result


def bench_loop(setup, lock):
    # The bracketing runs seed the start and give KVCO. The loop run reads its own
    # start error before the pump is enabled, and is repeated from a corrected start
    # when that is out of tolerance.
    start = loop.find_start(setup, lock["vctrl"], PHASE_STEP, check=False, source_stepping=lock["source_stepping"])
    cpu = start["cpu"]
    log(f"start VCTRL {start['vstart']:.5f} V after {start['bracket_runs']} bracketing runs,"
        f" KVCO {start['kvco'] / 1e9:.3f} GHz/V")
    settling = setup.corner in SETTLING_RUN and not setup.behavioural
    run = setup
    if settling:
        log(f"settling run at {setup.corner}: {SETTLING_RUN[setup.corner]}")
        fitted = loop.fit_oscillator(setup, start)
        ring = fitted["blocks"]["ring"]
        log("oscillator fitted to the transistor loop's free runs (VCTRL V, GHz): "
            + ", ".join(f"{v:.4f} {f / 1e9:.4f}" for v, f in sorted(fitted["points"])))
        figure("fit_start_vctrl_v", start["vstart"], ".5f")
        figure("fit_kvco_ghz_per_v", ring["kvco"] / 1e9, ".4g")
        figure("fit_kvco2_ghz_per_v2", ring["kvco2"] / 1e9, ".4g")
        figure("fit_misfit_mhz", fitted["misfit"] / 1e6, ".3g")
        figure("fit_cin_ff", ring["cin"] * 1e15, ".3g")
        figure("fit_vband_v", ring["vb0"], ".4f")
        cpu += fitted["cpu"]
        run = loop.settling_setup(setup, fitted)
        start = loop.find_start(run, start["vstart"], PHASE_STEP, check=False)
        cpu += start["cpu"]
        log(f"settling run: start VCTRL {start['vstart']:.5f} V after {start['bracket_runs']} bracketing runs")

    # Lock, then the step. A start offset (review R7) aims the VCTRL that C1 holds
    # that far above the run's lock voltage, and the model starts as far above its own.
    offset = lock.get("start_offset")
    timed = lock_step(start, offset)
    folder, found, vstart, runs, loop_cpu = timed_start(run, timed, start["vstart"] + (offset or 0.0), start["vsum"],
                                                        "loop")
    anchor, pump_on, stop, time_points, waves, result = analyse_loop_run(run, timed, found, folder)
    (run.folder / "loop").mkdir(parents=True, exist_ok=True)
    np.savetxt(run.folder / "loop" / "phase_error.txt", np.column_stack([result["times"], result["errors"]]),
               header="reference edge (s), FB minus REF (s)")
    figure("locked", result["locked"], "d")
    figure("residual_phase_error_ps", result["residual"] * 1e12, ".4g")
    figure("first_phase_error_ps", result["first_error"] * 1e12, ".4g")
    figure("lock_phase_error_ps", float(np.max(np.abs(result["errors"][:result["step_index"]]))) * 1e12, ".4g")
    figure("settling_run", int(settling), "d")
    figure("start_error_mv", found["start_error_v"] * 1e3, ".4g")
    if offset is not None:
        figure("start_offset_mv", offset * 1e3, ".4g")
    figure("start_vctrl_v", vstart, ".5f")
    held_figures(found)
    figure("start_runs", runs, "d")
    figure("kvco_ghz_per_v", start["kvco"] / 1e9, ".4g")
    figure("band", run.band, "d")
    figure("code", run.code, "d")
    figure("pump_on_ns", pump_on * 1e9, ".4g")
    figure("step_ns", timed.step_time(anchor) * 1e9, ".4g")
    figure("after_step_ns", (stop - timed.step_time(anchor)) * 1e9, ".4g")
    figure("loop_cpu_s", loop_cpu, ".4g")
    figure("loop_points", len(time_points), "d")
    figure("cpu_per_point_ms", 1e3 * loop_cpu / len(time_points), ".4g")
    figure("max_step_ps", run.max_step * 1e12, ".3g")
    cpu += loop_cpu

    # The model of the model bench, from its own lock point
    if not setup.behavioural:
        cpu += agreement_figures(setup, run, result, pump_on, anchor - timed.offset - pump_on, stop, offset, settling)

    cpu_figures(setup, cpu)
    solver_fallbacks(setup, run)


def agreement_figures(setup, run, result, pump_on, fb_delay, stop, offset, settling):
    """The model's part of the loop bench; returns its CPU."""
    agreement = model_agreement(setup, run, result, pump_on, fb_delay, stop, offset or 0.0)
    model_cpu = agreement["fit_cpu"] + agreement["run_cpu"]
    log(f"model against the {'settling' if settling else 'transistor'} run from the step: largest gap"
        f" {agreement['share'] * 100:.3g} % of the step, at {agreement['worst_time'] * 1e9:.1f} ns")
    figure("step_agreement_pct", agreement["share"] * 100, ".4g")
    figure("agreement_against_settling_run", int(settling), "d")
    figure("agreement_edges", agreement["compared"], "d")
    figure("agreement_worst_ns", agreement["worst_time"] * 1e9, ".4g")
    figure("model_vlock_v", agreement["vlock"], ".5f")
    figure("model_kvco_ghz_per_v", agreement["kvco"] / 1e9, ".4g")
    figure("model_first_phase_error_ps", agreement["first_error"] * 1e12, ".4g")
    figure("model_lock_phase_error_ps", agreement["lock_error"] * 1e12, ".4g")
    figure("model_residual_phase_error_ps", agreement["residual"] * 1e12, ".4g")
    figure("model_fit_cpu_s", agreement["fit_cpu"], ".4g")
    figure("model_cpu_s", model_cpu, ".4g")
    return model_cpu


def cpu_figures(setup, cpu):
    """The bench's CPU beside its line of the CPU budget, where the corner has one."""
    figure("cpu_s", cpu, ".4g")
    budget = LOOP_CPU_BUDGET.get(setup.corner)
    if budget is None:
        log(f"the CPU budget has no loop line for corner {setup.corner}, so none is printed")
        return
    figure("cpu_budget_s", budget, ".4g")
    log(f"CPU {cpu:.0f} s against the {budget:.0f} s of the loop's line at {setup.corner}")


# ---- model against a kept loop run ---------------------------------------------------
# The model's part alone costs 120 to 160 s, against over 20 minutes for the whole
# bench. It takes the start, KVCO and timing again from the decks, logs and waves
# that the loop bench left in its run folder, and repeats the bench's arithmetic.
KEPT_VCTRL = re.compile(r"v\(xdut\.xalf\.rc1\)=([-+0-9.eE]+)")


def kept_vctrl(deck):
    """The start VCTRL that a loop deck's .ic gives C1's far end."""
    found = KEPT_VCTRL.findall(pathlib.Path(deck).read_text()) if pathlib.Path(deck).is_file() else []
    if len(found) != 1:
        raise measure.MeasurementError(f"{deck} holds {len(found)} start values of VCTRL, not one")
    return float(found[0])


def numbered(folder, prefix):
    """FOLDER's subfolders PREFIX_1, PREFIX_2, ... in order; a gap in the numbers fails."""
    runs = {}
    for path in pathlib.Path(folder).glob(f"{prefix}_*"):
        match = re.fullmatch(rf"{prefix}_(\d+)", path.name)
        if match and path.is_dir():
            runs[int(match.group(1))] = path
    if sorted(runs) != list(range(1, len(runs) + 1)):
        raise measure.MeasurementError(f"the {prefix} runs in {folder} are not numbered 1 to {len(runs)}")
    return [runs[k] for k in sorted(runs)]


def kept_start(run):
    """find_start's start VCTRL, KVCO and REF delay, from the last bracketing pair kept in RUN's folder."""
    brackets = numbered(run.folder, "bracket")
    if len(brackets) < 2 or len(brackets) % 2:
        raise measure.MeasurementError(f"{len(brackets)} bracketing runs in {run.folder}, not whole pairs")
    pulses = loop.periodic(1e-9, loop.FREE_STOP)
    half = run.vdd / 2
    points = []
    for folder in brackets[-2:]:
        time_points, waves = loop.read_waves(folder, loop.FREE_STOP)
        points.append((kept_vctrl(folder / f"{folder.name}.sp"),
                       measure.frequency(time_points, waves["clk_out"], half, start=loop.FREE_SETTLE),
                       loop.reference_delay(pulses, measure.crossings(time_points, waves["ref_in"], half))))
    (low, f_low, delay), (high, f_high, _) = points
    if (f_low - run.target_hz) * (f_high - run.target_hz) > 0 or high <= low or f_high <= f_low:
        raise measure.MeasurementError("the last bracketing pair does not rise through the target frequency")
    return {"vstart": measure.bracket(low, f_low, high, f_high, run.target_hz), "kvco": (f_high - f_low) / (high - low),
            "ref_delay": delay}


def kept_loop_run(run, start, timed, split=False):
    """The loop run that went on, its printed start figures and its start VCTRL, as timed_start found them.

    A SPLIT run (the settling run) keeps its waves in the placed run that follows it."""
    attempts = numbered(run.folder, "loop")
    if not attempts:
        raise measure.MeasurementError(f"no loop run in {run.folder}")
    vstart, tried = start["vstart"] + timed.aim, []
    for index, folder in enumerate(attempts):
        found = spice.figures((folder / f"{folder.name}.log").read_text()) \
            if (folder / f"{folder.name}.log").is_file() else {}
        missing = [key for key in dict.fromkeys(("free_hz", "start_error_v", timed.judged, "ref_anchor_ns",
                                                 "pump_at_ns")) if key not in found]
        if missing:
            raise measure.MeasurementError(f"the {folder.name} run printed no {', '.join(missing)}")
        if abs(kept_vctrl(folder / f"{folder.name}.sp") - vstart) > 2e-6:
            raise measure.MeasurementError(f"the {folder.name} run did not start where the bench's corrections point")
        retry = "start_retry" in found
        if retry == (index == len(attempts) - 1):
            raise measure.MeasurementError(f"the {folder.name} run {'asked for' if retry else 'needed no'} a retry")
        if not retry:
            placed = folder.with_name(f"{folder.name}_placed")
            return (placed if split else folder), found, vstart
        tried.append((vstart, found["free_hz"]))
        vstart = timed.corrected(tried, found, run.target_hz)


def bench_loop_model(setup, lock):
    """The model's part of the loop bench against the transistor (or settling) run kept in the run folder."""
    settling = setup.corner in SETTLING_RUN and not setup.behavioural
    if setup.behavioural:
        raise ValueError("the model is compared with a transistor run only")
    run = dataclasses.replace(setup, folder=pathlib.Path(setup.folder) / "settling") if settling else setup
    offset = lock.get("start_offset")
    start = kept_start(run)
    timed = lock_step(start, offset)
    folder, found, vstart = kept_loop_run(run, start, timed, split=settling)
    anchor, pump_on, stop, time_points, waves, result = analyse_loop_run(run, timed, found, folder)
    log(f"kept {'settling' if settling else 'transistor'} run {folder}: start VCTRL {vstart:.5f} V,"
        f" KVCO {start['kvco'] / 1e9:.4g} GHz/V, first error {result['first_error'] * 1e12:.4g} ps")
    figure("locked", result["locked"], "d")
    figure("residual_phase_error_ps", result["residual"] * 1e12, ".4g")
    figure("first_phase_error_ps", result["first_error"] * 1e12, ".4g")
    figure("lock_phase_error_ps", float(np.max(np.abs(result["errors"][:result["step_index"]]))) * 1e12, ".4g")
    figure("start_vctrl_v", vstart, ".5f")
    held_figures(found)
    figure("kvco_ghz_per_v", start["kvco"] / 1e9, ".4g")
    figure("after_step_ns", (stop - timed.step_time(anchor)) * 1e9, ".4g")
    cpu = agreement_figures(setup, run, result, pump_on, anchor - timed.offset - pump_on, stop, offset, settling)
    figure("cpu_s", cpu, ".4g")


# ---- cycles ----------------------------------------------------------------------
def bench_cycles(setup, lock):
    vsum, cpu = loop.operating_point(setup, lock["vctrl"], source_stepping=lock["source_stepping"])
    timed = loop.Cycles(kvco=lock["kvco"], offset=CYCLE_OFFSET, half=CYCLES_HALF)

    # Free-running start within tolerance
    folder, found, vstart, runs, spent = timed_start(setup, timed, lock["vctrl"],
                                                     vsum, "cycles")
    cpu += spent

    # Both halves
    anchor = found["ref_anchor_ns"] * 1e-9
    idle = timed.idle_times(anchor)
    time_points, waves = loop.read_waves(folder, idle[-1])
    result = loop.cycles_analysis(time_points, waves, setup.vdd, setup.n, idle, timed.cycles, 40e-12 * setup.cscale)
    counts = result["counts"]
    charge_behind, charge_ahead = result["charges"]
    counts_ok = bool(len(counts) == timed.cycles and np.all(counts == setup.n))
    # REF behind FB means FB is early: the pump must source charge and lower VCTRL, so C1 loses.
    sign_ok = charge_behind < 0 < charge_ahead
    log(f"ring cycles per reference cycle: {counts.tolist()}")
    log("phase error at each REF edge (ps): " + ", ".join(f"{e * 1e12:.1f}" for e in result["errors"]))
    figure("correct", int(counts_ok and sign_ok), "d")
    figure("cycles_counted", len(counts), "d")
    figure("charge_behind_fc", charge_behind * 1e15, ".4g")
    figure("charge_ahead_fc", charge_ahead * 1e15, ".4g")
    figure("phase_error_behind_ps", result["errors"][0] * 1e12, ".4g")
    figure("phase_error_ahead_ps", result["errors"][timed.half] * 1e12, ".4g")
    figure("power_mw", result["power"] * 1e3, ".4g")
    figure("start_vctrl_v", vstart, ".5f")
    figure("start_error_mv", found["start_error_v"] * 1e3, ".4g")
    figure("start_runs", runs, "d")
    figure("pump_on_ns", idle[0] * 1e9, ".4g")
    figure("points", len(time_points), "d")
    figure("cpu_s", cpu, ".4g")
    solver_fallbacks(setup)

# ---- model -----------------------------------------------------------------------
COLD_START_RATIOS = (16, 8)
CODE_SCALES = ((0.75, "code075"), (1.33, "code133"))


def edge_trims(fits, surface, band, n):
    """Counts and Trims of the corner at N in BAND: the calibration's own lock, and locks at VLO and VHI."""
    vband = fits["band_dac"]["vband_v"][band]
    bias = fits["bias"]
    return trim.codes_at_locks(lambda volts: model.frequency(surface, volts, vband)[0], bias, n,
                               {"lock": None, "vlo": bias["vlo"], "vhi": bias["vhi"]})


def cold_start_figures(fits, result, n, surface):
    """Figures of one cold start at N, and the linearised loop at what it left and at each window edge."""
    suffix = f"_n{n}"
    figure(f"cold_start{suffix}_us", result["cold_start"] * 1e6, ".4g")
    figure(f"band{suffix}", result["band"], "d")
    figure(f"code{suffix}", result["code"], "d")
    figure(f"vlock{suffix}_v", result["vlock"], ".4f")
    figure(f"cal_done{suffix}", result["cal_done"], "d")
    figure(f"cal_fail{suffix}", result["cal_fail"], "d")
    figure(f"residual_error{suffix}_ps", float(np.max(np.abs(result["errors"][-model.SETTLED_CYCLES:]))) * 1e12,
           ".3g")

    # The as-trimmed lock, and a lock at each window edge with the code the trim computes there
    counts, trims = edge_trims(fits, surface, result["band"], n)
    for preset, value in counts.items():
        figure(f"count_{preset}{suffix}", value, "d")
    figure(f"trim_code{suffix}_lock", trims["lock"].code, "d")
    locks = {"lock": (result["code"], result["vlock"]),
             "vlo": (trims["vlo"].code, fits["bias"]["vlo"]), "vhi": (trims["vhi"].code, fits["bias"]["vhi"])}
    bandwidths, peakings = {}, {}
    for label, (code, vlock) in locks.items():
        if trims[label].cause:
            raise measure.MeasurementError(f"N = {n}: the trim fails for a lock at {label} ({trims[label].cause})")
        response = model.loop_response(fits, surface, result["band"], code, vlock, n)
        bandwidths[label], peakings[label] = response["bandwidth"] / 1e6, response["peaking"]
        figure(f"code{suffix}_{label}", code, "d")
        figure(f"bw{suffix}_{label}_mhz", bandwidths[label], ".4g")
        figure(f"peaking{suffix}_{label}_db", peakings[label], ".3g")
        figure(f"kvco{suffix}_{label}_ghz_per_v", response["kvco"] / 1e9, ".4g")
        figure(f"icp{suffix}_{label}_ua", response["icp"] * 1e6, ".4g")
        if label == "lock":
            figure(f"kvco{suffix}_ghz_per_v", response["kvco"] / 1e9, ".4g")
            figure(f"icp{suffix}_ua", response["icp"] * 1e6, ".4g")
    worst_bandwidth, bandwidth = measure.worst_of(bandwidths, *corners.row_limits(f"bandwidth{suffix}"))
    worst_peaking, peaking = measure.worst_of(peakings, *corners.row_limits(f"peaking{suffix}"))
    figure(f"bw{suffix}_mhz", bandwidth, ".4g")
    figure(f"peaking{suffix}_db", peaking, ".3g")
    log(f"N = {n}: bandwidth {', '.join(f'{k} {v:.3f}' for k, v in bandwidths.items())} MHz, worst at {worst_bandwidth};"
        f" peaking {', '.join(f'{k} {v:.3f}' for k, v in peakings.items())} dB, worst at {worst_peaking}")

    # The code scaled at the as-trimmed lock
    for scale, label in CODE_SCALES:
        code = int(round(scale * result["code"]))
        scaled = model.loop_response(fits, surface, result["band"], code, result["vlock"], n)
        figure(f"code{suffix}_{label}", code, "d")
        figure(f"bw{suffix}_{label}_mhz", scaled["bandwidth"] / 1e6, ".4g")
        figure(f"peaking{suffix}_{label}_db", scaled["peaking"], ".3g")

    # Sequence, timed from the REF edge that samples START
    times = result["times"]
    figure(f"search_steps{suffix}", times["search_steps"], "d")
    for index, band in enumerate(times["search_bands"]):
        figure(f"search{index + 1}_band{suffix}", band, "d")
    figure(f"reset_us{suffix}", times["reset"] * 1e6, ".4g")
    figure(f"search_us{suffix}", times["search"] * 1e6, ".4g")
    figure(f"count_us{suffix}", times["count"] * 1e6, ".4g")
    for preset, span in times["counts"].items():
        figure(f"count_{preset}_us{suffix}", span * 1e6, ".4g")
    figure(f"lock_preset_{times['lock_preset']}{suffix}", 1, "d")
    figure(f"lock_us{suffix}", times["lock"] * 1e6, ".4g")
    figure(f"model_cpu{suffix}_s", result["cpu"], ".4g")
    figure(f"model_points{suffix}", result["points"], "d")
    figure(f"cpu_per_point{suffix}_us", 1e6 * result["cpu"] / result["points"], ".3g")


def process_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.cpu_seconds() + own.ru_utime + own.ru_stime


def bench_model(setup, lock):
    began = process_cpu()
    fits = model.fit_corner(setup)
    for name, value in block_fits.flatten(fits):
        figure("fit_" + name.replace(".", "_"), value, ".6g")
    surface = model.oscillator(fits)
    times = {}
    failures = []
    for n in COLD_START_RATIOS:
        case = model.Case(n=n, name=f"cold_start_n{n}")
        try:
            result = model.cold_start(fits, case, pathlib.Path(setup.folder) / case.name)
        except measure.MeasurementError as exc:
            failures.append(f"N = {n}: {exc}")
            continue
        log(f"cold start at N = {n}: band {result['band']}, code {result['code']}, VCTRL {result['vlock']:.4f} V")
        times[n] = result["cold_start"]
        cold_start_figures(fits, result, n, surface)
    if times and not failures:
        figure("cold_start_us", max(times.values()) * 1e6, ".4g")
    figure("cpu_s", process_cpu() - began, ".4g")
    if failures:
        raise measure.MeasurementError("; ".join(failures))


# ---- logic -----------------------------------------------------------------------
def bench_logic(setup, lock):
    logic_bench.bench(setup, log=log, figure=figure)


# ---- pump and mismatch -----------------------------------------------------------
def bench_pump(setup, lock):
    pump.bench(setup, lock, log, figure, process_cpu)


def bench_mismatch(setup, lock):
    mismatch.bench(setup, lock, log, figure, process_cpu)


# ---- oscillator ------------------------------------------------------------------
def bench_oscillator(setup, lock):
    oscillator.bench(setup, lock, log=log, figure=figure)


# ---- jitter ----------------------------------------------------------------------
def bench_jitter(setup, lock):
    began = process_cpu()
    jitter.bench(setup, lock, log=log, figure=figure)
    figure("cpu_s", process_cpu() - began, ".4g")


# ---- flow ------------------------------------------------------------------------
def bench_flow(setup, lock):
    flow.bench(setup.folder, log, figure, process_cpu)


BENCHES = {"loop": bench_loop, "cycles": bench_cycles, "model": bench_model, "logic": bench_logic,
           "jitter": bench_jitter, "oscillator": bench_oscillator,
           "pump": bench_pump, "mismatch": bench_mismatch, "flow": bench_flow}


def main():
    parser = argparse.ArgumentParser(description="ulualf command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run alone at this corner, with the blocks from ip/")
    parser.add_argument("--behavioural", help="comma-separated blocks to take from the model, or 'all'")
    parser.add_argument("--start-offset-mv", type=float, help="loop: start this far above the lock voltage")
    parser.add_argument("--model-only", action="store_true",
                        help="loop: the model's part alone, against the run kept in the bench's folder")
    args = parser.parse_args()
    began = time.time()
    try:
        setup, lock = setup_from_arguments(args)
        if args.model_only and args.bench != "loop":
            raise ValueError("--model-only belongs to the loop bench")
        (bench_loop_model if args.model_only else BENCHES[args.bench])(setup, lock)
    except (spice.SimulationFailed, measure.MeasurementError, model.ModelError, block_fits.FitError,
            logic.LogicBenchFailed, jitter.JitterError, flow.FlowError, FileNotFoundError, KeyError, ValueError) as exc:
        log(f"error: {exc}")
        sys.exit(1)
    log(f"{args.bench} finished in {time.time() - began:.0f} s")


if __name__ == "__main__":
    main()

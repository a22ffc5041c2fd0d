# ==============================================================================
#  logic_bench.py
#  Self-checking cases of the control logic around the model
# ==============================================================================

import concurrent.futures
import dataclasses
import pathlib

import numpy as np

from . import logic, measure, model, spice

T                   = model.REFERENCE_PERIOD
NOMINAL_ICP         = 64e-6
NOMINAL_KVCO_PER_N  = 146e6
TRIM_ALLOWANCE      = (0.73, 1.34)
TRIM_TERMS          = (0.78, 1.25)
COLD_START_LIMIT    = 5e-6
EDGE_MARGIN         = 15e-3
WINDOW              = 256 * T
COUNT_WINDOW        = 128 * T
SEARCH_PRESET_LIMIT = 40 * T
SEARCH_STEP         = 82 * T
AFTER_START         = model.FIRST_WRITE + 4  # the first free REF edge after the standard writes
TO_LOCKED           = 7.4e-6  # from START to just past LOCKED on a clean pass with its band search
PARALLEL            = 2
IMAGE               = "ulualf_ctrl.vvp"

# The oscillator bounds its own step to each half cycle and the bridges fire on
# their own events, so the bound here serves the filter, presets and comparator
# input alone. It is the REF period over 16, four times the model's own.
MAX_STEP = T / 16

# The REF bridge fires at the end of the 30 ps edge, past the gate delay.
CLOCK_DELAY = model.REF_EDGE / 2 + model.GATE_DELAY

SENSE_TAU = model.SENSE_TAU

# ---- registers and STATUS fields -------------------------------------------------
GAIN             = 5
CODE_RESET       = 32
CAUSE_OFF_TOP    = 1
CAUSE_OFF_BOTTOM = 2
STATE_RESET      = 2
STATE_COUNT      = 6
STATE_CLOSED     = 9
REFUSED_BIT      = 15

# ---- the N = 16 run that follows its clean cold start (REF edges) ------------------
REFERENCE_EDGE = 2296  # LOCKED is set by edge 2225
REFUSED_EDGES  = (2300, 2320)
RELOCK_EDGE    = 2484  # AUTO_RELOCK set
DIP_EDGE       = 2500
DIP_CYCLES     = 125
REWRITE_EDGE   = 5100  # AUTO_RELOCK cleared ten edges before
SHORTFALL_EDGE = 7680  # the N = 14 pass locks about 7.4 us after the rewrite
CHAIN_STOP     = 26.2e-6

# ---- restarts --------------------------------------------------------------------
VPA_WRITE_EDGE   = 500
GAIN_READ        = (400, 1000)  # edges between which the clean run's bus shows GAIN


class CaseError(RuntimeError):
    """A case whose set-up does not hold on the fitted model."""


# ==============================================================================
#  Deciding functions
# ==============================================================================
def changes(events, name, level):
    """Times at which NAME changes to LEVEL."""
    if name not in events:
        raise measure.MeasurementError(f"no events recorded for {name}")
    times, levels = (np.asarray(x) for x in events[name])
    if times.ndim != 1 or times.shape != levels.shape or len(times) == 0:
        raise measure.MeasurementError(f"the events of {name} are garbled")
    turned = (levels[1:] == level) & (levels[:-1] != level)
    return times[1:][turned]


def first_change(events, name, level=1, after=0.0):
    """First time at or after AFTER at which NAME turns to LEVEL, or None."""
    found = changes(events, name, level)
    found = found[found >= after]
    return float(found[0]) if len(found) else None


def held(events, name, level, begin, end):
    """True when NAME sits at LEVEL at BEGIN and never leaves it up to END."""
    if end < begin:
        raise measure.MeasurementError("the span ends before it begins")
    times, levels = (np.asarray(x) for x in events[name])
    if model.level_at(events, name, begin) != level:
        return False
    inside = (times > begin) & (times <= end)
    return bool(np.all(levels[inside] == level))


def settled_within(edges, errors, start, within=COLD_START_LIMIT, limit=model.LOCK_ERROR):
    """(time from START after which |error| stays under LIMIT, or None) and whether it is inside WITHIN."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.shape != errors.shape or len(edges) == 0:
        raise measure.MeasurementError("REF edges and phase errors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise measure.MeasurementError("a REF edge or phase error is not finite")
    after = edges > start
    try:
        settled = model.settling_time(edges[after], errors[after], limit) - start
    except measure.MeasurementError:
        return None, False
    return settled, settled <= within


def loop_gain_ratio(fits, code, kvco, n):
    """Loop gain ICP KVCO / N at CODE against its nominal, 64 uA at 146 MHz/V."""
    if kvco <= 0 or n <= 0:
        raise measure.MeasurementError("KVCO and N must be positive")
    return model.pump_current(fits, code) * kvco / n / (NOMINAL_ICP * NOMINAL_KVCO_PER_N)


def ideal_code(fits, kvco, n):
    """The code, not rounded, that gives the nominal loop gain at KVCO and N."""
    (up, up_offset), (down, down_offset) = model.pump_lines(fits)
    slope, offset = 0.5 * (up + down), 0.5 * (up_offset + down_offset)
    if slope <= 0 or kvco <= 0:
        raise measure.MeasurementError("the pump line and KVCO must rise")
    return (NOMINAL_ICP * NOMINAL_KVCO_PER_N * n / kvco - offset) / slope


def worst_ratio(ratios, bounds=TRIM_ALLOWANCE):
    """The ratio furthest outside or nearest the edge of BOUNDS (in log), and whether every one is inside."""
    ratios = np.asarray(ratios, dtype=float)
    if len(ratios) == 0 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise measure.MeasurementError("code ratios must be finite and positive")
    low, high = np.log(bounds[0]), np.log(bounds[1])
    margin = np.minimum(np.log(ratios) - low, high - np.log(ratios))
    worst = float(ratios[np.argmin(margin)])
    return worst, bool(np.all(margin >= 0))


def search_steps(steps):
    """The band searches in a preset list, each a list of its steps.

    A search step is the short VMID preset (34 REF cycles against 46 for a count or
    lock preset) followed by a closed loop. A longer preset or a gap of more than
    one step ends a search."""
    searches, current, last = [], [], None
    for step in steps:
        short = step["end"] - step["begin"] < SEARCH_PRESET_LIMIT
        if step["preset"] == "vmid" and step["pump"] and short:
            if current and step["begin"] - last > 2 * SEARCH_STEP:
                searches.append(current)
                current = []
            current.append(step)
            last = step["begin"]
        elif current:
            searches.append(current)
            current = []
    if current:
        searches.append(current)
    return searches


def lock_presets(steps):
    """The preset that follows each VPB count: the lock step of a calibration."""
    return [later for step, later in zip(steps, steps[1:]) if step["preset"] == "vpb" and not step["pump"]]


def status_fields(word):
    """LOCKED, VCTRL_EDGE, CAL_DONE, CAL_FAIL, FAIL_CAUSE and STATE of a STATUS word."""
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
        raise measure.MeasurementError(f"STATUS {word!r} is not an integer")
    if not 0 <= word < 1 << 12:
        raise measure.MeasurementError(f"STATUS 0x{int(word):x} sets a bit above STATE")
    word = int(word)
    return {"locked": word & 1, "vctrl_edge": word >> 1 & 1, "cal_done": word >> 2 & 1, "cal_fail": word >> 3 & 1,
            "cause": word >> 4 & 15, "state": word >> 8 & 15}


def word_changes(events, prefix, width, begin, end):
    """(time, new value) of every change of the word PREFIX0, PREFIX1, ... after BEGIN up to END."""
    names = [f"{prefix}{k}" for k in range(width)]
    missing = [name for name in names if name not in events]
    if missing:
        raise measure.MeasurementError(f"no events recorded for {missing[0]}")
    if end < begin:
        raise measure.MeasurementError("the span ends before it begins")
    times = np.unique(np.concatenate([np.asarray(events[name][0], dtype=float) for name in names]))
    last = model.word_at(events, prefix, width, begin)
    found = []
    for time in times[(times > begin) & (times <= end)]:
        value = model.word_at(events, prefix, width, time)
        if value != last:
            found.append((float(time), value))
            last = value
    return found


def count_presets(steps, kind):
    """The count presets of KIND (vpa, vmid or vpb): long presets with the pump off after them."""
    return [step for step in steps if step["preset"] == kind and not step["pump"]
            and step["end"] - step["begin"] >= SEARCH_PRESET_LIMIT]


def count_window(steps, kind, when):
    """The count preset of KIND whose window of 128 REF cycles, opened as the preset ends, holds WHEN, or None."""
    for step in count_presets(steps, kind):
        if step["end"] < when < step["end"] + COUNT_WINDOW:
            return step
    return None


def middle_edge(case, begin, end):
    """The REF edge in the middle of those after BEGIN and before END; three at least must lie there."""
    if end <= begin:
        raise CaseError("the span ends before it begins")
    edges = np.arange(int(np.floor((begin - case.first_reference) / T)) + 1,
                      int(np.ceil((end - case.first_reference) / T)))
    if len(edges) < 3:
        raise CaseError(f"the span from {begin * 1e6:.4f} to {end * 1e6:.4f} us holds {len(edges)} REF edges")
    return int(edges[(len(edges) - 1) // 2])


def span_errors(result, begin, end, n):
    """REF edges from BEGIN to END and the phase error at each, at ratio N aligned on FB's own edges there."""
    if end <= begin:
        raise measure.MeasurementError("the span ends before it begins")
    fb = model.rising(result["events"], "fb")
    phi0 = model.alignment(fb[(fb > begin) & (fb < end)], result["time"], result["cycles"], n)
    edges = np.asarray(result["edges"], dtype=float)
    edges = edges[(edges >= begin) & (edges <= end)]
    errors = model.phase_errors(result["time"], result["cycles"], np.asarray(result["waves"]["freq"]) * 1e9,
                                edges, n, phi0)
    return edges, errors


def tail_error(errors, count=model.SETTLED_CYCLES):
    """Largest |phase error| over the last COUNT REF edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < count or not np.all(np.isfinite(errors[-count:])):
        raise measure.MeasurementError(f"the phase error needs {count} finite values at the end")
    return float(np.max(np.abs(errors[-count:])))


def calibration_differences(found, reference):
    """The fields of FOUND that stray from those of REFERENCE, the clean cold start.

    The band must match, the code within one step and COUNT_DELTA within two counts,
    because each count is exact to one count and starts at its own phase of the ring."""
    allowed = {"band": 0, "code": 1, "count_delta": 2}
    for source in (found, reference):
        absent = [field for field in allowed if not isinstance(source.get(field), (int, np.integer))
                  or isinstance(source.get(field), (bool, np.bool_))]
        if absent:
            raise measure.MeasurementError(f"no {absent[0]} to compare")
    return [field for field, spread in allowed.items() if abs(found[field] - reference[field]) > spread]


# ==============================================================================
#  Oscillator laws
# ==============================================================================
def lock_voltage(surface, vband, target, low=-3.0, high=3.0):
    """VCTRL at which the surface gives TARGET in the band at VBAND, by bisection."""
    f_low = model.frequency(surface, low, vband)[0] - target
    f_high = model.frequency(surface, high, vband)[0] - target
    if f_low * f_high > 0:
        raise CaseError(f"the band at VBAND {vband:.4f} V never gives {target / 1e9:.4f} GHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = model.frequency(surface, middle, vband)[0] - target
        if (value > 0) == (f_high > 0):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def shifted(surface, dv):
    """The surface moved along VCTRL: the new law at v is the old one at v + DV."""
    return dict(surface, centre=surface["centre"] - dv, low=surface["low"] - dv, high=surface["high"] - dv)


def scaled(surface, factor, bands=None):
    """Every coefficient of the chosen bands (all by default) times FACTOR."""
    chosen = range(len(surface["bands"])) if bands is None else bands
    rows = [dict(row, coefficients=[c * factor for c in row["coefficients"]]) if index in chosen else dict(row)
            for index, row in enumerate(surface["bands"])]
    return dict(surface, bands=rows)


def search_rule(read, limit=8):
    """Bands visited and the band where the search ends (None off either end), READ giving H, L or I per step."""
    high_band = low_band = None
    band, stride, path = 8, 4, []
    for step in range(limit):
        found = read(band, step)
        path.append((band, found))
        if found == "I":
            return path, band
        if (found == "H" and band == 15) or (found == "L" and band == 0):
            return path, None
        if found == "H":
            high_band = band
        else:
            low_band = band
        if high_band is not None and low_band == high_band + 1:
            return path, low_band
        band = band + stride if found == "H" else band - stride
        stride = max(stride // 2, 1)
    return path, None


def predicted_search(surface, bias, target, offset_hi=0.0, offset_lo=0.0):
    """The search rule with each band read at its settled lock point."""
    levels = [row["vband"] for row in surface["bands"]]

    def read(band, step):
        try:
            vlock = lock_voltage(surface, levels[band], target)
        except CaseError:
            vlock = -np.inf if model.frequency(surface, 0.0, levels[band])[0] > target else np.inf
        if vlock > bias["vhi"] + offset_hi:
            return "H"
        if vlock < bias["vlo"] + offset_lo:
            return "L"
        return "I"

    return search_rule(read)


def natural_band(fits, n):
    surface = model.oscillator(fits)
    _, band = predicted_search(surface, fits["bias"], n * model.REFERENCE_HZ)
    if band is None:
        raise CaseError(f"no band holds N = {n} on the fitted ring")
    return band


# ==============================================================================
#  Case plumbing
# ==============================================================================
@dataclasses.dataclass
class Outcome:
    name: str
    setup: str
    checks: list = dataclasses.field(default_factory=list)  # (label, passed, detail)
    figures: dict = dataclasses.field(default_factory=dict)
    cpu: float = 0.0  # of the whole run that carries the case
    error: str = ""
    run: str = ""
    shared: tuple = ()  # the other cases of the run
    reference: dict = dataclasses.field(default_factory=dict)  # what later runs take from this one

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed), detail))

    @property
    def passed(self):
        return not self.error and bool(self.checks) and all(passed for _, passed, _ in self.checks)


@dataclasses.dataclass(frozen=True)
class Run:
    """One model run and the cases it decides; REFERENCE runs wait for the clean cold start at N = 16."""

    name: str
    function: object
    arguments: tuple = ()
    cases: tuple = ()
    reference: bool = False


def simulate(fits, case, folder):
    # The stop is moved to half a period past a REF edge, so that no edge falls on the run's last point.
    case.stop = case.first_reference + (np.floor((case.stop - case.first_reference) / T) + 0.5) * T
    case.cosim = pathlib.Path(folder) / IMAGE
    case.sense_tau = SENSE_TAU
    case.max_step = MAX_STEP
    result = model.run(fits, case, pathlib.Path(folder) / case.name)
    result["steps"] = model.sequence(result)
    result["start"] = float(model.reference_edges(case)[model.start_edge(case)])
    return result


def edge_time(case, edge):
    return case.first_reference + edge * T


def word(result, prefix, width, when):
    return model.word_at(result["events"], prefix, width, when)


def rdata(result, when):
    return word(result, "rdata", 16, when)


def status(result, when):
    return status_fields(rdata(result, when))


def at_end(result, name):
    return model.level_at(result["events"], name, float(result["time"][-1]))


def lock_span(outcome, result, since=0.0):
    """LOCKED's first rise after SINCE, checked and returned (or None)."""
    rise = first_change(result["events"], "locked", 1, since)
    outcome.check("LOCKED sets", rise is not None,
                  f"LOCKED at {rise * 1e6:.3f} us" if rise is not None else "LOCKED never set")
    return rise


def final_status(outcome, result, **wanted):
    """STATUS at the end of the run, checked field by field against WANTED."""
    found = status(result, float(result["time"][-1]))
    label = {name: "FAIL_CAUSE" if name == "cause" else name.upper() for name in wanted}
    outcome.check("final STATUS " + ", ".join(f"{label[name]} {value}" for name, value in wanted.items()),
                  all(found[name] == value for name, value in wanted.items()),
                  ", ".join(f"{label[name]} {found[name]}" for name in wanted))
    return found


def searched(result, index=0):
    """Bands of the INDEX-th band search of a run."""
    search = search_steps(result["steps"])
    return [step["band"] for step in search[index]] if len(search) > index else []


# ==============================================================================
#  Cases
# ==============================================================================
def cold_start_checks(outcome, fits, result, n, end, errors):
    """CAL_DONE, settling, LOCKED and the search path of a clean cold start up to END."""
    events = result["events"]
    done = first_change(events, "cal_done", 1)
    failed = model.level_at(events, "cal_fail", end)
    outcome.check("CAL_DONE", done is not None and done < end and not failed,
                  f"CAL_DONE at {done * 1e6:.3f} us" if done else "no CAL_DONE")
    elapsed, inside = settled_within(*errors, result["start"])
    outcome.check("phase error under 20 ps within 5 us", inside,
                  f"settled {elapsed * 1e6:.3f} us after START" if elapsed is not None else "never settled")
    rise = lock_span(outcome, result)
    if rise is not None and done is not None:
        outcome.check("LOCKED after CAL_DONE and held", done < rise < end and held(events, "locked", 1, rise, end))
    bands = searched(result)
    path, _ = predicted_search(model.oscillator(fits), fits["bias"], n * model.REFERENCE_HZ)
    outcome.check("search path as the rule gives it", bands == [band for band, _ in path],
                  f"bands {bands}, settled lock points give {[band for band, _ in path]}")
    outcome.figures.update(band=word(result, "band", 4, end), code=word(result, "code", 6, end),
                           search="-".join(map(str, bands)), lock_error_ps=round(tail_error(errors[1]) * 1e12, 2))
    return rise


def cold_start(fits, folder, n):
    outcome = Outcome(f"cold_start_n{n}", f"cold start at N = {n}, no overrides")
    case = model.Case(n=n, stop=TO_LOCKED, name=outcome.name)
    result = simulate(fits, case, folder)
    cold_start_checks(outcome, fits, result, n, float(result["time"][-1]), (result["edges"], result["errors"]))
    return outcome


def alignment_checks(outcome, result, case, rise, end, skew):
    """R8: LOCKED held for a window up to END, and FB against the logic's clock over that window."""
    if rise is not None:
        outcome.check("LOCKED stays", held(result["events"], "locked", 1, rise, end) and end - rise >= WINDOW,
                      f"held {(end - rise) * 1e6:.3f} us to {end * 1e6:.3f} us")
    fb = model.rising(result["events"], "fb")
    fb = fb[(fb > end - WINDOW) & (fb <= end)]
    clock = model.reference_edges(case, end) + CLOCK_DELAY + max(skew, 0.0)
    nearest = clock[np.clip(np.searchsorted(clock, fb - T / 2), 0, len(clock) - 1)]
    offsets = fb - nearest
    outcome.figures.update(fb_minus_clk_ref_ps=f"{np.mean(offsets) * 1e12:.1f}"
                                                f" ({np.min(offsets) * 1e12:.1f} to {np.max(offsets) * 1e12:.1f})")


def refused_checks(outcome, result, case, end):
    """M written to 3 and to 9 after calibration: refused, flagged, nothing else changes up to END."""
    events = result["events"]
    first, second = REFUSED_EDGES
    before = edge_time(case, first - 2)
    outcome.check("CAL_DONE before the writes", model.level_at(events, "cal_done", before) == 1)
    for edge, value in ((first, 3), (second, 9)):
        shown = rdata(result, edge_time(case, edge + 3))
        outcome.check(f"M = {value} refused and flagged", shown & 15 == 8 and shown >> REFUSED_BIT & 1,
                      f"DIVIDER reads 0x{shown:04x}")
    names = ["pump_en", "pre", "locked", "cal_done", "cal_fail", "enable"] + [f"m{k}" for k in range(4)] \
        + [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(6)]
    moved = [name for name in names if not held(events, name, model.level_at(events, name, before), before, end)]
    outcome.check("nothing else changes", not moved, f"changed: {', '.join(moved)}" if moved else "")
    state_before = status(result, before)["state"]
    state_after = status(result, edge_time(case, second + 10))["state"]
    outcome.check("STATE unchanged", state_before == state_after, f"STATE {state_before} then {state_after}")


def restart_edges(result, case, clean_end):
    """The REF edges at which a restart lands mid-way through the clean pass's VMID count and division."""
    found = {}
    windows = [step for step in count_presets(result["steps"], "vmid") if step["end"] < clean_end]
    if windows:
        found["vmid_restart"] = middle_edge(case, windows[0]["end"], windows[0]["end"] + COUNT_WINDOW)
    shown = word_changes(result["events"], "rdata", 16, edge_time(case, GAIN_READ[0]),
                         edge_time(case, GAIN_READ[1] - 1))
    checked = [(time, value & 0xfff) for time, value in shown if value & 0xfff]
    returned = word_changes(result["events"], "code", 6, result["start"], clean_end)
    if checked and returned and returned[0][0] > checked[0][0]:
        found["count_delta"] = checked[0][1]
        found["division_restart"] = middle_edge(case, checked[0][0], returned[0][0])
    return found


def cold_chain(fits, folder):
    """The clean cold start at N = 16, then the cases that start from lock, one after the other.

    After the cold start has held LOCKED for a window, M is written to 3 and 9, the
    ring dips with AUTO_RELOCK set, M is rewritten to 7 with AUTO_RELOCK clear, and
    the ring falls short at N = 14. Each case is judged on its own span."""
    n, new = 16, 14
    vdd = fits["vdd"]
    outcomes = {name: Outcome(name, setup) for name, setup in (
        ("cold_start_n16", "cold start at N = 16, no overrides (the clean cold start of the restart cases)"),
        ("fb_align_0ps", "N = 16, CLK_REF at the logic on REF at the detector, the window after the cold"
                         " start's LOCKED"),
        ("divider_refused", f"M written to 3 at REF edge {REFUSED_EDGES[0]} and 9 at {REFUSED_EDGES[1]},"
                            " after the cold start's LOCKED"),
        ("relock", f"AUTO_RELOCK set, ring 15 % slow for 400 ns from REF edge {DIP_EDGE}, after the cold"
                   " start's LOCKED"),
        ("divider_rewrite", f"AUTO_RELOCK clear, DIVIDER = 7 written at REF edge {REWRITE_EDGE} after the relock"),
        ("shortfall_0p3pct", f"N = 14, from REF edge {SHORTFALL_EDGE} the ring gives 0.3 % under the target at the"
                             " op-amp's upper clip"))}
    band_new = natural_band(fits, new)
    surface = model.oscillator(fits)
    at_clip = model.frequency(surface, vdd - model.CLIP, surface["bands"][band_new]["vband"])[0]
    factor = 0.997 * new * model.REFERENCE_HZ / at_clip
    case = model.Case(n=n, stop=CHAIN_STOP, name="cold_chain_n16")
    dip, recovered = edge_time(case, DIP_EDGE), edge_time(case, DIP_EDGE + DIP_CYCLES)
    short = edge_time(case, SHORTFALL_EDGE)
    case.law = (f"(1 - 0.15 * (time > {dip:.6e}) * (time < {recovered:.6e}))"
                f" * (1 - {1 - factor:.6f} * (time > {short:.6e}))")
    first, second = REFUSED_EDGES
    case.writes = [(first, model.DIVIDER, 3), (second, model.DIVIDER, 9),
                   (RELOCK_EDGE, model.CTRL, model.ENABLE | model.AUTO_RELOCK),
                   (REWRITE_EDGE - 10, model.CTRL, model.ENABLE), (REWRITE_EDGE, model.DIVIDER, new // 2)]
    case.reads = [(GAIN_READ[0], GAIN), (GAIN_READ[1], model.STATUS), (first - 4, model.STATUS),
                  (first + 1, model.DIVIDER), (second - 4, model.STATUS), (second + 1, model.DIVIDER),
                  (second + 8, model.STATUS)]
    owner = outcomes["cold_start_n16"]
    result = simulate(fits, case, folder)
    events = result["events"]
    end = float(result["time"][-1])

    # ---- clean cold start, LOCKED held, M refused ----
    errors = span_errors(result, result["start"], dip, n)
    rise = cold_start_checks(owner, fits, result, n, dip, errors)
    reference = edge_time(case, REFERENCE_EDGE)
    owner.reference = dict(band=word(result, "band", 4, reference), code=word(result, "code", 6, reference),
                           **restart_edges(result, case, dip))
    owner.figures.update(count_delta=owner.reference.get("count_delta"))
    alignment = outcomes["fb_align_0ps"]
    lock_span(alignment, result)
    alignment_checks(alignment, result, case, rise, dip, 0.0)
    refused_checks(outcomes["divider_refused"], result, case, dip)

    # ---- relock ----
    relock = outcomes["relock"]
    written = edge_time(case, REWRITE_EDGE)
    relock.check("LOCKED before the dip", model.level_at(events, "locked", dip) == 1)
    lost = first_change(events, "locked", 0, dip)
    relock.check("LOCKED clears", lost is not None and lost < written,
                 f"cleared at {lost * 1e6:.3f} us" if lost else "never cleared")
    back = None
    if lost is not None:
        again = [step for step in result["steps"] if step["begin"] > lost]
        relock.check("recalibration starts", bool(again),
                     f"first preset {(again[0]['begin'] - lost) * 1e9:.0f} ns after loss" if again else "no preset")
        done = first_change(events, "cal_done", 1, lost)
        relock.check("CAL_DONE again", done is not None and done < written)
        back = first_change(events, "locked", 1, lost)
        relock.check("LOCKED again and held to the rewrite",
                     back is not None and back < written and held(events, "locked", 1, back, written),
                     f"relocked at {back * 1e6:.3f} us" if back else "no relock")
        relock.figures["search"] = "-".join(map(str, searched(result, 1)))

    # ---- M rewritten to 7 ----
    rewrite = outcomes["divider_rewrite"]
    rewrite.check("LOCKED at N = 16 before the write",
                  back is not None and model.level_at(events, "locked", written) == 1)
    again = [step for step in result["steps"] if step["begin"] > written]
    rewrite.check("calibration restarts", bool(again) and again[0]["begin"] - written < 24 * T,
                  f"first preset {(again[0]['begin'] - written) * 1e9:.0f} ns after the write" if again else "")
    rewrite.check("M = 7 on the divider", word(result, "m", 4, end) == new // 2)
    relocked = first_change(events, "locked", 1, written + 4 * T)
    rewrite.check("LOCKED at N = 14 and held to the shortfall",
                  relocked is not None and relocked < short and held(events, "locked", 1, relocked, short),
                  f"relocked at {relocked * 1e6:.3f} us" if relocked else "no relock")
    settled, inside = settled_within(*span_errors(result, written, short, new), written)
    rewrite.check("phase error settles at N = 14", inside,
                  f"settled {settled * 1e6:.3f} us after the write" if settled is not None else "never settled")
    rewrite.figures.update(band=word(result, "band", 4, short), code=word(result, "code", 6, short))

    # ---- short of the target at N = 14 ----
    shortfall = outcomes["shortfall_0p3pct"]
    in_use = word(result, "band", 4, short)
    # The law scales every band alike, so it is set for the band the rule gives
    # and must hold for the band in use, which can be one lower where the rule's
    # lock point lies within a few mV of VLO.
    short_of = model.frequency(surface, vdd - model.CLIP, surface["bands"][in_use]["vband"])[0] * factor
    shortfall.check("band in use falls short of the target at the clip", short_of < new * model.REFERENCE_HZ,
                    f"band {in_use} gives {short_of / (new * model.REFERENCE_HZ):.4f} of the target,"
                    f" law set for band {band_new}")
    shortfall.check("LOCKED before the shortfall", model.level_at(events, "locked", short) == 1)
    cleared = first_change(events, "locked", 0, short)
    shortfall.check("LOCKED clears", cleared is not None,
                    f"cleared {(cleared - short) * 1e6:.3f} us after the shortfall" if cleared else "never cleared")
    clipped = float(np.max(result["waves"]["vctrl"][result["time"] > short]))
    shortfall.figures.update(factor=round(factor, 5), vctrl_max_v=round(clipped, 4))
    return list(outcomes.values())


def window_edge(fits, folder, side):
    """R3: the band that a stride-2 step reaches holds its settled lock point 15 mV beyond a window edge."""
    bias = fits["bias"]
    # A step up leaves VBAND low (VCTRL reads high), a step down leaves it high: each reads the hazard side.
    n, band, expected = (12, 6, 5) if side == "low" else (8, 2, 3)
    outcome = Outcome(f"edge_{side}", f"N = {n}, band {band} settled lock point {EDGE_MARGIN * 1e3:.0f} mV"
                      f" {'below VLO' if side == 'low' else 'above VHI'}")
    surface = model.oscillator(fits)
    target = n * model.REFERENCE_HZ
    levels = [row["vband"] for row in surface["bands"]]
    wanted = bias["vlo"] - EDGE_MARGIN if side == "low" else bias["vhi"] + EDGE_MARGIN
    surface = shifted(surface, lock_voltage(surface, levels[band], target) - wanted)
    path, predicted = predicted_search(surface, bias, target)
    outcome.figures["predicted"] = " ".join(f"{b}{r}" for b, r in path)
    if predicted != expected or band not in [b for b, _ in path]:
        raise CaseError(f"the shifted law does not take the search through band {band} to band {expected}")

    case = model.Case(n=n, stop=TO_LOCKED, surface=surface, name=outcome.name)
    result = simulate(fits, case, folder)
    end = float(result["time"][-1])
    search = search_steps(result["steps"])
    bands = [step["band"] for step in search[0]] if search else []
    final = word(result, "band", 4, end)
    outcome.figures["lock_error_ps"] = round(tail_error(result["errors"]) * 1e12, 2)
    outcome.figures.update(search="-".join(map(str, bands)), band=final)
    outcome.check("search path as the rule gives it", bands == [b for b, _ in path], f"bands read {bands}")
    outcome.check(f"search ends in band {expected}", final == expected, f"band {final}")
    rise = lock_span(outcome, result)
    if rise is not None:
        outcome.check("LOCKED held", held(result["events"], "locked", 1, rise, end))
    vctrl = float(np.mean(result["waves"]["vctrl"][result["time"] > end - 20 * T]))
    outcome.figures["vctrl_v"] = round(vctrl, 4)
    outcome.check("VCTRL inside the window", bias["vlo"] < vctrl < bias["vhi"], f"VCTRL {vctrl:.4f} V")
    return outcome


def overlap(fits, folder):
    """R4: bands 8 and 9 overlap by exactly 10 %, KVCO at half, the comparators 10 mV inward."""
    n = 16
    bias = fits["bias"]
    outcome = Outcome("overlap_10pct", "bands 8 and 9 at 10 % overlap, KVCO 0.5, comparator offsets -10 and +10 mV,"
                      " target mid-overlap, run to LOCKED")
    kvco = 0.5 * NOMINAL_KVCO_PER_N * n
    span = kvco * (bias["vhi"] - bias["vlo"])
    target = n * model.REFERENCE_HZ
    top_of_eight = target + 0.05 * span
    levels = fits["band_dac"]["vband_v"]
    rows = []
    for band in range(16):
        at_vhi = top_of_eight + (band - 8) * 0.9 * span
        rows.append({"vband": float(levels[band]), "coefficients": [at_vhi - kvco * (bias["vhi"] - bias["vmid"]), kvco, 0, 0]})
    surface = {"centre": bias["vmid"], "low": 0.0, "high": fits["vdd"], "bands": rows}
    case = model.Case(n=n, stop=TO_LOCKED, surface=surface, offset_hi=-0.010, offset_lo=0.010, name=outcome.name)
    result = simulate(fits, case, folder)
    end = float(result["time"][-1])
    code = word(result, "code", 6, end)
    found = final_status(outcome, result, locked=1, cal_done=1, cal_fail=0)
    outcome.figures.update(search="-".join(map(str, searched(result))), band=word(result, "band", 4, end), code=code,
                           fail_cause=found["cause"])
    rise = first_change(result["events"], "locked", 1)
    if rise is not None:
        outcome.figures["locked_us"] = round(rise * 1e6, 3)
    outcome.check("trimmed code", 8 <= code <= 63 and found["cal_done"], f"code {code}")
    gain = loop_gain_ratio(fits, code, kvco, n)
    outcome.figures.update(ideal_code=round(ideal_code(fits, kvco, n), 2), loop_gain=round(gain, 3))
    outcome.check("loop gain inside 0.73 to 1.34", worst_ratio([gain])[1], f"loop gain {gain:.3f}")
    return outcome


def code_error(fits, folder, ratio, phases=(0.0, 1 / 3, 2 / 3)):
    """R2, L6, P5: the trimmed code against the code that gives the nominal loop gain, KVCO at 0.75."""
    n = 2 * ratio
    outcome = Outcome(f"code_error_m{ratio}", f"M = {ratio}, KVCO 0.75, band override, oscillator start phases"
                      f" {', '.join(f'{p:.2f}' for p in phases)}")
    surface = model.oscillator(fits, 0.75)
    band = natural_band(fits, n)
    vband = fits["band_dac"]["vband_v"][band]
    vlock = lock_voltage(surface, vband, n * model.REFERENCE_HZ)
    kvco = model.slope(surface, vlock, vband)
    ideal = ideal_code(fits, kvco, n)
    codes, ratios = [], []
    for index, phase in enumerate(phases):
        case = model.Case(n=n, band=band, stop=1.95e-6, kvco_scale=0.75, start_phase=phase,
                          name=f"{outcome.name}_{index}")
        result = simulate(fits, case, folder)
        closing = lock_presets(result["steps"])
        if not closing:
            outcome.check(f"trim done (phase {phase:.2f})", False, "the lock preset never started")
            continue
        code = word(result, "code", 6, closing[0]["begin"])
        codes.append(code)
        ratios.append(code / ideal)
        outcome.check(f"no CAL_FAIL (phase {phase:.2f})", not at_end(result, "cal_fail"))
    outcome.figures.update(band=band, vlock_v=round(vlock, 4), kvco_ghz_per_v=round(kvco / 1e9, 4),
                           ideal_code=round(ideal, 2), codes="/".join(map(str, codes)))
    if ratios:
        worst, inside = worst_ratio(ratios, TRIM_TERMS)
        gains = [loop_gain_ratio(fits, code, kvco, n) for code in codes]
        outcome.figures.update(code_error=round(worst, 4), loop_gain="/".join(f"{g:.3f}" for g in gains))
        outcome.check("code error inside 0.78 to 1.25", inside, f"worst code / ideal {worst:.3f}")
    return outcome


def bottom_band(fits, folder):
    """R6, P3: KVCO at twice nominal and the target held by band 0 alone, run to LOCKED.

    The six-step case reads the longest search of the run, and the five-step case
    judges where it ends."""
    n = 8
    bias = fits["bias"]
    longest = Outcome("six_steps", "N = 8, KVCO 2, law shifted so that only band 0 holds the target")
    ending = Outcome("five_steps_band0", "N = 8, KVCO 2, law shifted so that only band 0 holds the target, run to"
                     " LOCKED")
    surface = model.oscillator(fits, 2.0)
    target = n * model.REFERENCE_HZ
    levels = [row["vband"] for row in surface["bands"]]
    surface = shifted(surface, lock_voltage(surface, levels[1], target) - (bias["vlo"] - 0.03))
    path, _ = predicted_search(surface, bias, target)
    longest.figures["predicted"] = " ".join(f"{b}{r}" for b, r in path)
    case = model.Case(n=n, stop=TO_LOCKED + SEARCH_STEP, surface=surface, kvco_scale=2.0, name="bottom_band")
    result = simulate(fits, case, folder)
    events = result["events"]
    end = float(result["time"][-1])
    search = search_steps(result["steps"])
    steps = search[0] if search else []
    bands = [step["band"] for step in steps]

    # ---- the longest search ----
    longest.figures["step_begin_us"] = "/".join(f"{(step['begin'] - result['start']) * 1e6:.3f}" for step in steps)
    longest.figures["step_us"] = "/".join(f"{(step['next'] - step['begin']) * 1e6:.3f}" for step in steps)
    longest.figures["search"] = "-".join(map(str, bands))
    longest.check("six search steps", len(steps) == 6, f"{len(steps)} steps")
    done = first_change(events, "cal_done", 1)
    longest.check("CAL_DONE", done is not None and not at_end(result, "cal_fail"),
                  f"CAL_DONE {'at %.3f us' % (done * 1e6) if done else 'never'}")

    # ---- where the search ends ----
    final = word(result, "band", 4, end)
    ending.figures.update(predicted=longest.figures["predicted"], search="-".join(map(str, bands)), band=final,
                          code=word(result, "code", 6, end))
    ending.check("five search steps through bands 8, 4, 2, 1 and 0", bands == [8, 4, 2, 1, 0], f"bands read {bands}")
    ending.check("search ends in band 0", final == 0, f"band {final}")
    rise = lock_span(ending, result)
    if rise is not None:
        ending.check("LOCKED after CAL_DONE and held", done is not None and done < rise
                     and held(events, "locked", 1, rise, end))
        ending.figures["lock_error_ps"] = round(tail_error(result["errors"]) * 1e12, 2)
    final_status(ending, result, locked=1, cal_done=1, cal_fail=0, state=STATE_CLOSED)
    return [ending, longest]


def reference_alignment(fits, folder, skew):
    """R8: FB in lock at +-2 ps from CLK_REF at the logic."""
    n = 16
    name = f"fb_align_{'plus' if skew > 0 else 'minus'}{abs(skew) * 1e12:.0f}ps"
    outcome = Outcome(name, f"N = 16, band override, CLK_REF at the logic {skew * 1e12:+.0f} ps from REF at the"
                      " detector")
    band = natural_band(fits, n)
    case = model.Case(n=n, band=band, stop=7.0e-6, skew=skew, name=name)
    result = simulate(fits, case, folder)
    end = float(result["time"][-1])
    rise = lock_span(outcome, result)
    alignment_checks(outcome, result, case, rise, end, skew)
    outcome.figures["lock_error_ps"] = round(tail_error(result["errors"]) * 1e12, 2)
    return outcome


def slip_read(fits, folder):
    """S1: band 8 cannot lock, VCTRL clipped with the ring 8 % slow."""
    n = 16
    vdd = fits["vdd"]
    outcome = Outcome("slip_band", "N = 16, band 8 scaled to 8 % slow at the op-amp's upper clip")
    surface = model.oscillator(fits)
    level = surface["bands"][8]["vband"]
    target = n * model.REFERENCE_HZ
    at_clip = model.frequency(surface, vdd - model.CLIP, level)[0]
    surface = scaled(surface, 0.92 * target / at_clip, bands=[8])
    case = model.Case(n=n, stop=1.25e-6, surface=surface, name=outcome.name)
    result = simulate(fits, case, folder)
    search = search_steps(result["steps"])
    steps = search[0] if search else []
    bands = [step["band"] for step in steps]
    counting = [step for step in result["steps"] if step["preset"] == "vpa"]
    outcome.figures["search"] = "-".join(map(str, bands))
    outcome.check("band 8 read first", bands[:1] == [8], f"bands read {bands}")
    outcome.check("search ended", bool(counting), "" if counting else "no count started")
    if counting:
        accepted = word(result, "band", 4, counting[0]["begin"])
        outcome.figures["accepted"] = accepted
        outcome.check("band 8 not accepted", accepted != 8, f"accepted band {accepted}")
    return outcome


def vctrl_drift(fits, folder):
    """S3: VCTRL drifts past VHI in lock; LOCKED stays, VCTRL_EDGE sets, no recalibration."""
    n = 16
    bias = fits["bias"]
    drift_start = 6.3e-6
    outcome = Outcome("vctrl_drift", "N = 16, band override, AUTO_RELOCK, lock 25 mV under VHI, ring slows"
                      " 1.2 %/us from 6.3 us")
    band = natural_band(fits, n)
    surface = model.oscillator(fits)
    vband = surface["bands"][band]["vband"]
    target = n * model.REFERENCE_HZ
    surface = shifted(surface, lock_voltage(surface, vband, target) - (bias["vhi"] - 0.025))
    law = f"1 - 1.2e4 * max(time - {drift_start:g}, 0)"
    case = model.Case(n=n, band=band, stop=7.6e-6, surface=surface, law=law,
                      writes=[(AFTER_START, model.CTRL, model.ENABLE | model.AUTO_RELOCK | model.BAND_OVERRIDE)],
                      name=outcome.name)
    result = simulate(fits, case, folder)
    events = result["events"]
    end = float(result["time"][-1])
    rise = lock_span(outcome, result)
    outcome.check("LOCKED before the drift", rise is not None and rise < drift_start)
    if rise is not None:
        outcome.check("LOCKED held", held(events, "locked", 1, rise, end))
    crossing = result["time"][(result["waves"]["vctrl"] > bias["vhi"]) & (result["time"] > drift_start)]
    edge = first_change(events, "vctrl_edge", 1, drift_start)
    outcome.check("VCTRL passes VHI", len(crossing) > 0)
    outcome.check("VCTRL_EDGE sets", edge is not None and len(crossing) > 0 and edge >= crossing[0],
                  f"VCTRL over VHI at {crossing[0] * 1e6:.3f} us, VCTRL_EDGE at "
                  f"{edge * 1e6:.3f} us" if edge is not None and len(crossing) else "")
    later = [step for step in result["steps"] if step["begin"] > drift_start]
    outcome.check("no recalibration", not later, f"{len(later)} presets after the drift began")
    outcome.figures["vctrl_end_v"] = round(float(result["waves"]["vctrl"][-1]), 4)
    return outcome


def above_top(fits, folder):
    n = 16
    outcome = Outcome("above_top_band", "N = 16, every band scaled so that band 15 at the op-amp's upper clip"
                      " gives 0.9 of the target")
    surface = model.oscillator(fits)
    at_clip = model.frequency(surface, fits["vdd"] - model.CLIP, surface["bands"][15]["vband"])[0]
    surface = scaled(surface, 0.9 * n * model.REFERENCE_HZ / at_clip)
    case = model.Case(n=n, stop=1.25e-6, surface=surface, name=outcome.name)
    result = simulate(fits, case, folder)
    events = result["events"]
    end = float(result["time"][-1])
    failed = first_change(events, "cal_fail", 1)
    cause = status(result, end)["cause"]
    search = search_steps(result["steps"])
    outcome.figures.update(search="-".join(str(step["band"]) for step in (search[0] if search else [])),
                           fail_cause=cause)
    outcome.check("CAL_FAIL", failed is not None, f"CAL_FAIL at {failed * 1e6:.3f} us" if failed else "no CAL_FAIL")
    outcome.check("cause: off the top", cause == CAUSE_OFF_TOP, f"FAIL_CAUSE {cause}")
    bands = [step["band"] for step in search[0]] if search else []
    outcome.check("search through bands 8, 12, 14 and 15", bands == [8, 12, 14, 15], f"bands read {bands}")
    outcome.check("no CAL_DONE", first_change(events, "cal_done", 1) is None)
    return outcome


def below_bottom(fits, folder):
    """P3: every band too fast, so that the search runs off the bottom."""
    n = 8
    outcome = Outcome("below_bottom_band", "N = 8, every band scaled so that band 0 at the op-amp's lower clip"
                      " gives 1.1 of the target")
    surface = model.oscillator(fits)
    at_clip = model.frequency(surface, model.CLIP, surface["bands"][0]["vband"])[0]
    surface = scaled(surface, 1.1 * n * model.REFERENCE_HZ / at_clip)
    path, predicted = predicted_search(surface, fits["bias"], n * model.REFERENCE_HZ)
    if predicted is not None or [band for band, _ in path] != [8, 4, 2, 1, 0]:
        raise CaseError(f"the scaled law gives the search {path}, not one that runs off the bottom")
    case = model.Case(n=n, stop=1.55e-6, surface=surface, name=outcome.name)
    result = simulate(fits, case, folder)
    events = result["events"]
    end = float(result["time"][-1])
    failed = first_change(events, "cal_fail", 1)
    bands = searched(result)
    outcome.figures.update(search="-".join(map(str, bands)))
    outcome.check("CAL_FAIL", failed is not None, f"CAL_FAIL at {failed * 1e6:.3f} us" if failed else "no CAL_FAIL")
    outcome.check("search through bands 8, 4, 2, 1 and 0", bands == [8, 4, 2, 1, 0], f"bands read {bands}")
    outcome.check("no CAL_DONE", first_change(events, "cal_done", 1) is None)
    final = word(result, "band", 4, end)
    outcome.check("loop left closed in band 0", final == 0 and at_end(result, "pump_en"), f"band {final}")
    found = final_status(outcome, result, cal_fail=1, cal_done=0, cause=CAUSE_OFF_BOTTOM, state=STATE_CLOSED)
    outcome.figures["fail_cause"] = found["cause"]
    return outcome


RESTARTS = {
    "vpa": ("start_while_calibrating", "VPA count window"),
    "vmid": ("restart_vmid_count", "VMID count window"),
    "division": ("restart_division", "trim's division"),
}


def restart(fits, folder, kind, reference):
    """P1, P2: START written again inside a count window or the division, run to LOCKED.

    The VMID and division restarts land mid-way through the spans that the clean
    cold start at N = 16 showed."""
    n = 16
    name, where = RESTARTS[kind]
    if kind == "vpa":
        edge = VPA_WRITE_EDGE + 1
    elif f"{kind}_restart" in reference:
        edge = reference[f"{kind}_restart"]
    else:
        raise CaseError(f"the clean cold start gave no span for a restart inside the {where}")
    write = edge - 1
    outcome = Outcome(name, f"N = 16, START written again at REF edge {write}, inside the {where}")
    reads = [(write - 8, model.STATUS)] if kind != "division" else [(write - 12, GAIN), (edge + 1, model.STATUS)]
    reads += [(edge + 1000, GAIN), (edge + 1010, model.STATUS)]
    case = model.Case(n=n, writes=[(write, model.CTRL, model.ENABLE | model.START)], reads=reads, name=name)
    restarted = edge_time(case, edge)
    case.stop = restarted + TO_LOCKED
    result = simulate(fits, case, folder)
    events = result["events"]
    end = float(result["time"][-1])
    steps = result["steps"]

    # ---- where the write landed ----
    if kind == "division":
        delta = rdata(result, edge_time(case, write) - T) & 0xfff
        code = word(result, "code", 6, restarted - T / 2)
        outcome.check("START inside the division", delta != 0 and code == CODE_RESET,
                      f"COUNT_DELTA {delta} before the write, CODE {code} at the restart")
    else:
        window = count_window(steps, kind, restarted)
        state = status(result, edge_time(case, write) - T)["state"]
        outcome.check(f"START inside the {where}", window is not None and state == STATE_COUNT,
                      f"{(restarted - window['end']) / T:.0f} of 128 REF cycles counted, STATE {state}"
                      if window else f"no {kind.upper()} count window at the restart, STATE {state}")

    # ---- the new pass ----
    state = status(result, edge_time(case, edge + 2))["state"]
    outcome.check("back to RESET", state == STATE_RESET, f"STATE {state}")
    again = [step for step in steps if step["begin"] > restarted]
    outcome.check("search starts over at band 8", bool(again) and again[0]["preset"] == "vmid" and again[0]["pump"]
                  and again[0]["band"] == 8,
                  f"first preset after the write: {again[0]['preset']} in band {again[0]['band']}" if again else "none")
    closing = [step for step in lock_presets(steps) if step["begin"] > restarted]
    done = first_change(events, "cal_done", 1)
    outcome.check("no CAL_DONE from the abandoned pass", done is None or (bool(closing) and done > closing[0]["begin"]),
                  f"CAL_DONE at {done * 1e6:.3f} us" if done else "")
    if kind == "division":
        counted = [step for step in count_presets(steps, "vpb") if step["begin"] > restarted]
        until = counted[0]["begin"] if counted else end
        moved = [value for _, value in word_changes(events, "code", 6, restarted, until) if value != CODE_RESET]
        outcome.check("CODE holds its reset value until the new counts", not moved,
                      f"CODE became {moved[0]} before the new VPB count" if moved else "")
    rise = lock_span(outcome, result, restarted)
    if rise is not None:
        outcome.check("LOCKED held", held(events, "locked", 1, rise, end))
        outcome.figures["lock_error_ps"] = round(tail_error(result["errors"]) * 1e12, 2)
    final_status(outcome, result, locked=1, cal_done=1, cal_fail=0, state=STATE_CLOSED)

    # ---- against the clean cold start ----
    found = {"band": word(result, "band", 4, end), "code": word(result, "code", 6, end),
             "count_delta": rdata(result, edge_time(case, edge + 1005)) & 0xfff}
    differ = calibration_differences(found, reference)
    outcome.check("band, code and COUNT_DELTA of the clean cold start", not differ,
                  ", ".join(f"{field} {found[field]} against {reference[field]}" for field in found))
    outcome.figures.update(restart_edge=edge, search="-".join(map(str, searched(result, 1))), **found)
    return outcome


# Longest first, so that two at a time finish close together. The restarts wait
# for the clean cold start at N = 16, the first run of the chain.
RUNS = (
    Run("cold_chain_n16", cold_chain, (),
        ("cold_start_n16", "fb_align_0ps", "divider_refused", "relock", "divider_rewrite", "shortfall_0p3pct")),
    Run("bottom_band", bottom_band, (), ("five_steps_band0", "six_steps")),
    Run("overlap_10pct", overlap, (), ("overlap_10pct",)),
    Run("vctrl_drift", vctrl_drift, (), ("vctrl_drift",)),
    Run("edge_low", window_edge, ("low",), ("edge_low",)),
    Run("fb_align_plus2ps", reference_alignment, (2e-12,), ("fb_align_plus2ps",)),
    Run("fb_align_minus2ps", reference_alignment, (-2e-12,), ("fb_align_minus2ps",)),
    Run("restart_division", restart, ("division",), ("restart_division",), reference=True),
    Run("restart_vmid_count", restart, ("vmid",), ("restart_vmid_count",), reference=True),
    Run("start_while_calibrating", restart, ("vpa",), ("start_while_calibrating",), reference=True),
    Run("cold_start_n8", cold_start, (8,), ("cold_start_n8",)),
    Run("edge_high", window_edge, ("high",), ("edge_high",)),
    Run("code_error_m8", code_error, (8,), ("code_error_m8",)),
    Run("code_error_m4", code_error, (4,), ("code_error_m4",)),
    Run("slip_band", slip_read, (), ("slip_band",)),
    Run("below_bottom_band", below_bottom, (), ("below_bottom_band",)),
    Run("above_top_band", above_top, (), ("above_top_band",)),
)
CASES = tuple(name for run in RUNS for name in run.cases)
REFERENCE_RUN = RUNS[0]


def run_case(run, fits, folder, reference=None):
    """One run in a worker process and the outcomes of its cases; an error fails every one with its reason."""
    arguments = run.arguments + ((reference or {},) if run.reference else ())
    # A worker runs one simulation at a time, so its children's CPU is that of this run, a failed one included.
    began = spice.cpu_seconds()
    try:
        found = run.function(fits, folder, *arguments)
        outcomes = found if isinstance(found, list) else [found]
    except (spice.SimulationFailed, measure.MeasurementError, model.ModelError, CaseError, FileNotFoundError) as exc:
        outcomes = [Outcome(name, "", error=str(exc)) for name in run.cases]
    cpu = spice.cpu_seconds() - began
    if sorted(outcome.name for outcome in outcomes) != sorted(run.cases):
        raise CaseError(f"run {run.name} decided {[outcome.name for outcome in outcomes]}, not {list(run.cases)}")
    for outcome in outcomes:
        outcome.cpu, outcome.run = cpu, run.name
        outcome.shared = tuple(name for name in run.cases if name != outcome.name)
    return outcomes


def run_cases(fits, folder, chosen=None, parallel=PARALLEL, report=None):
    """Every run holding a chosen case, PARALLEL at a time in the order of RUNS; REPORT sees each outcome."""
    runs = [run for run in RUNS if chosen is None or set(run.cases) & set(chosen)]
    if any(run.reference for run in runs) and REFERENCE_RUN not in runs:
        runs.insert(0, REFERENCE_RUN)
    waiting, running, outcomes, reference = list(runs), {}, [], None
    with concurrent.futures.ProcessPoolExecutor(max_workers=parallel) as pool:
        while waiting or running:
            ready = [run for run in waiting if not run.reference or reference is not None]
            for run in ready[:parallel - len(running)]:
                waiting.remove(run)
                running[pool.submit(run_case, run, fits, folder, reference)] = run
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                run = running.pop(future)
                for outcome in future.result():
                    outcomes.append(outcome)
                    if report:
                        report(outcome)
                if run is REFERENCE_RUN:
                    reference = next(outcome.reference for outcome in outcomes if outcome.name == run.cases[0])
    order = [name for run in runs for name in run.cases]
    return sorted(outcomes, key=lambda outcome: order.index(outcome.name))


def runs_cpu(outcomes):
    """CPU of every run once, however many cases it carries."""
    return sum({outcome.run: outcome.cpu for outcome in outcomes}.values())


def describe(outcome):
    verdict = "pass" if outcome.passed else "MISS"
    figures = ", ".join(f"{key} {value}" for key, value in outcome.figures.items())
    checks = "; ".join(f"{label}{' (' + detail + ')' if detail else ''}{'' if passed else ' FAILED'}"
                       for label, passed, detail in outcome.checks)
    text = f"case {outcome.name}: {verdict}, {outcome.cpu:.1f} s CPU"
    if outcome.shared:
        text += f" (run {outcome.run}, shared with {', '.join(outcome.shared)})"
    if outcome.error:
        text += f", could not run: {outcome.error}"
    if figures:
        text += f" | {figures}"
    if checks:
        text += f" | {checks}"
    return text


# ==============================================================================
#  Bench
# ==============================================================================
# Cases that fail on the design as it stands. They run and print like every other
# case, and signoff/pending carries each with the same reason, but they are left
# out of the failures figure. A listed case that could not run still counts.
LISTED_MISSES = {
    "six_steps": "the search rule ends every search within five steps, so six cannot be forced"
                 " (every read sequence is put through the rule in the tests)",
}


def count_failures(outcomes, listed=LISTED_MISSES):
    """Failed cases outside the list, failed cases on it, and listed cases that now pass."""
    unlisted = [outcome.name for outcome in outcomes if not outcome.passed
                and (outcome.error or outcome.name not in listed)]
    missed = [outcome.name for outcome in outcomes if not outcome.passed and not outcome.error
              and outcome.name in listed]
    passing = [outcome.name for outcome in outcomes if outcome.passed and outcome.name in listed]
    return unlisted, missed, passing


def bench(setup, log=print, figure=None, chosen=None):
    folder = pathlib.Path(setup.folder)
    started = spice.cpu_seconds()
    unknowns = logic.reset_unknowns(folder / "reset")
    reset_cpu = spice.cpu_seconds() - started
    # The logic is compiled here from rtl/, never taken from an earlier build.
    logic.compile_design([logic.COSIM_WRAPPER], folder / "cases" / IMAGE)
    fits = model.fit_corner(setup)
    log(f"fits at {setup.corner}: {fits['cpu_s']:.1f} s CPU")
    outcomes = run_cases(fits, folder / "cases", chosen, report=lambda outcome: log(describe(outcome)))
    unlisted, missed, passing = count_failures(outcomes)
    for name in missed:
        log(f"listed miss {name}: {LISTED_MISSES[name]}")
    for name in passing:
        log(f"listed miss {name} now passes: take it off the list and out of signoff/pending")
    cases_cpu = runs_cpu(outcomes)
    figure("failures", len(unlisted), "d")
    figure("listed_misses", len(missed), "d")
    figure("cases", len(outcomes), "d")
    figure("reset_unknowns", unknowns, "d")
    figure("cases_cpu_s", cases_cpu, ".4g")
    figure("fits_cpu_s", fits["cpu_s"], ".4g")
    figure("reset_cpu_s", reset_cpu, ".4g")
    figure("cpu_s", cases_cpu + fits["cpu_s"] + reset_cpu, ".4g")
    broken = [outcome.name for outcome in outcomes if outcome.error]
    if broken:
        raise spice.SimulationFailed(f"cases that could not run: {', '.join(broken)}")
    return outcomes

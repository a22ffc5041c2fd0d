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
COLD_START_LIMIT    = 5e-6
EDGE_MARGIN         = 15e-3
WINDOW              = 256 * T
SEARCH_PRESET_LIMIT = 40 * T
SEARCH_STEP         = 82 * T
AFTER_START         = model.FIRST_WRITE + 4  # the first free REF edge after the standard writes
PARALLEL            = 2
IMAGE               = "ulualf_ctrl.vvp"

# The REF bridge fires at the end of the 30 ps edge, past the gate delay.
CLOCK_DELAY = model.REF_EDGE / 2 + model.GATE_DELAY

SENSE_TAU = model.SENSE_TAU

# STATUS and DIVIDER fields
CAUSE_OFF_TOP = 1
STATE_RESET   = 2
REFUSED_BIT   = 15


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
    cpu: float = 0.0
    error: str = ""

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed), detail))

    @property
    def passed(self):
        return not self.error and bool(self.checks) and all(passed for _, passed, _ in self.checks)


def simulate(fits, case, folder, outcome):
    # The stop is moved to half a period past a REF edge, so that no edge falls on the run's last point.
    case.stop = case.first_reference + (np.floor((case.stop - case.first_reference) / T) + 0.5) * T
    case.cosim = pathlib.Path(folder) / IMAGE
    case.sense_tau = SENSE_TAU
    result = model.run(fits, case, pathlib.Path(folder) / case.name)
    outcome.cpu += result["cpu"]
    result["steps"] = model.sequence(result)
    result["start"] = float(model.reference_edges(case)[model.start_edge(case)])
    return result


def edge_time(case, edge):
    return case.first_reference + edge * T


def word(result, prefix, width, when):
    return model.word_at(result["events"], prefix, width, when)


def rdata(result, when):
    return word(result, "rdata", 16, when)


def at_end(result, name):
    return model.level_at(result["events"], name, float(result["time"][-1]))


def lock_span(outcome, result, since=0.0):
    """LOCKED's first rise after SINCE, checked and returned (or None)."""
    rise = first_change(result["events"], "locked", 1, since)
    outcome.check("LOCKED sets", rise is not None,
                  f"LOCKED at {rise * 1e6:.3f} us" if rise is not None else "LOCKED never set")
    return rise


# ==============================================================================
#  Cases
# ==============================================================================
def cold_start(fits, folder, n):
    outcome = Outcome(f"cold_start_n{n}", f"cold start at N = {n}, no overrides")
    case = model.Case(n=n, stop=7.4e-6, name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    done = first_change(events, "cal_done", 1)
    outcome.check("CAL_DONE", done is not None and not at_end(result, "cal_fail"),
                  f"CAL_DONE at {done * 1e6:.3f} us" if done else "no CAL_DONE")
    elapsed, inside = settled_within(result["edges"], result["errors"], result["start"])
    outcome.check("phase error under 20 ps within 5 us", inside,
                  f"settled {elapsed * 1e6:.3f} us after START" if elapsed is not None else "never settled")
    rise = lock_span(outcome, result)
    if rise is not None and done is not None:
        outcome.check("LOCKED after CAL_DONE and held", rise > done and held(events, "locked", 1, rise, result["time"][-1]))
    search = search_steps(result["steps"])
    bands = [step["band"] for step in search[0]] if search else []
    path, _ = predicted_search(model.oscillator(fits), fits["bias"], n * model.REFERENCE_HZ)
    outcome.check("search path as the rule gives it", bands == [band for band, _ in path],
                  f"bands {bands}, settled lock points give {[band for band, _ in path]}")
    outcome.figures.update(band=word(result, "band", 4, result["time"][-1]), code=word(result, "code", 6, result["time"][-1]),
                           search="-".join(map(str, bands)))
    return outcome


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

    case = model.Case(n=n, stop=7.4e-6, surface=surface, name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    end = float(result["time"][-1])
    search = search_steps(result["steps"])
    bands = [step["band"] for step in search[0]] if search else []
    final = word(result, "band", 4, end)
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
                      " target mid-overlap")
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
    case = model.Case(n=n, stop=3.2e-6, surface=surface, offset_hi=-0.010, offset_lo=0.010, name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    end = float(result["time"][-1])
    search = search_steps(result["steps"])
    bands = [step["band"] for step in search[0]] if search else []
    code = word(result, "code", 6, end)
    status = rdata(result, end)
    outcome.figures.update(search="-".join(map(str, bands)), band=word(result, "band", 4, end), code=code,
                           fail_cause=(status >> 4) & 7)
    done = first_change(result["events"], "cal_done", 1)
    outcome.check("CAL_DONE", done is not None and not at_end(result, "cal_fail"),
                  f"CAL_DONE {'at %.3f us' % (done * 1e6) if done else 'never'}, CAL_FAIL {at_end(result, 'cal_fail')},"
                  f" cause {(status >> 4) & 7}")
    outcome.check("trimmed code", 8 <= code <= 63 and done is not None, f"code {code}")
    gain = loop_gain_ratio(fits, code, kvco, n)
    outcome.figures.update(ideal_code=round(ideal_code(fits, kvco, n), 2), loop_gain=round(gain, 3))
    outcome.check("loop gain inside 0.73 to 1.34", worst_ratio([gain])[1], f"loop gain {gain:.3f}")
    return outcome


def code_error(fits, folder, ratio, phases=(0.0, 1 / 3, 2 / 3)):
    """R2, L6: the trimmed code against the code that gives the nominal loop gain, KVCO at 0.75."""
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
        result = simulate(fits, case, folder, outcome)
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
        worst, inside = worst_ratio(ratios)
        gains = [loop_gain_ratio(fits, code, kvco, n) for code in codes]
        outcome.figures.update(code_error=round(worst, 4), loop_gain="/".join(f"{g:.3f}" for g in gains))
        outcome.check("code error inside 0.73 to 1.34", inside, f"worst code / ideal {worst:.3f}")
    return outcome


def six_steps(fits, folder):
    """R6: the longest search, KVCO at twice nominal, the target held by band 0 alone."""
    n = 8
    bias = fits["bias"]
    outcome = Outcome("six_steps", "N = 8, KVCO 2, law shifted so that only band 0 holds the target")
    surface = model.oscillator(fits, 2.0)
    target = n * model.REFERENCE_HZ
    levels = [row["vband"] for row in surface["bands"]]
    surface = shifted(surface, lock_voltage(surface, levels[1], target) - (bias["vlo"] - 0.03))
    path, predicted = predicted_search(surface, bias, target)
    outcome.figures["predicted"] = " ".join(f"{b}{r}" for b, r in path)
    case = model.Case(n=n, stop=3.45e-6, surface=surface, kvco_scale=2.0, name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    search = search_steps(result["steps"])
    steps = search[0] if search else []
    outcome.figures["step_begin_us"] = "/".join(f"{(step['begin'] - result['start']) * 1e6:.3f}" for step in steps)
    outcome.figures["step_us"] = "/".join(f"{(step['next'] - step['begin']) * 1e6:.3f}" for step in steps)
    outcome.figures["search"] = "-".join(str(step["band"]) for step in steps)
    outcome.check("six search steps", len(steps) == 6, f"{len(steps)} steps")
    done = first_change(result["events"], "cal_done", 1)
    outcome.check("CAL_DONE", done is not None and not at_end(result, "cal_fail"),
                  f"CAL_DONE {'at %.3f us' % (done * 1e6) if done else 'never'}")
    return outcome


def reference_alignment(fits, folder, skew):
    """R8: FB in lock at 0 and +-2 ps from CLK_REF at the logic."""
    n = 16
    name = "fb_align_" + ("0ps" if skew == 0 else f"{'plus' if skew > 0 else 'minus'}{abs(skew) * 1e12:.0f}ps")
    outcome = Outcome(name, f"N = 16, band override, CLK_REF at the logic {skew * 1e12:+.0f} ps from REF at the detector")
    band = natural_band(fits, n)
    case = model.Case(n=n, band=band, stop=7.0e-6, skew=skew, name=name)
    result = simulate(fits, case, folder, outcome)
    end = float(result["time"][-1])
    rise = lock_span(outcome, result)
    if rise is not None:
        outcome.check("LOCKED stays", held(result["events"], "locked", 1, rise, end) and end - rise >= WINDOW,
                      f"held {(end - rise) * 1e6:.3f} us to the end")

    # FB against the logic's clock over the last window
    fb = model.rising(result["events"], "fb")
    fb = fb[fb > end - WINDOW]
    clock = model.reference_edges(case, end) + CLOCK_DELAY + max(skew, 0.0)
    nearest = clock[np.clip(np.searchsorted(clock, fb - T / 2), 0, len(clock) - 1)]
    offsets = fb - nearest
    outcome.figures.update(fb_minus_clk_ref_ps=f"{np.mean(offsets) * 1e12:.1f}"
                                                f" ({np.min(offsets) * 1e12:.1f} to {np.max(offsets) * 1e12:.1f})")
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
    result = simulate(fits, case, folder, outcome)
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
    result = simulate(fits, case, folder, outcome)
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
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    end = float(result["time"][-1])
    failed = first_change(events, "cal_fail", 1)
    cause = (rdata(result, end) >> 4) & 7
    search = search_steps(result["steps"])
    outcome.figures.update(search="-".join(str(step["band"]) for step in (search[0] if search else [])),
                           fail_cause=cause)
    outcome.check("CAL_FAIL", failed is not None, f"CAL_FAIL at {failed * 1e6:.3f} us" if failed else "no CAL_FAIL")
    outcome.check("cause: off the top", cause == CAUSE_OFF_TOP, f"FAIL_CAUSE {cause}")
    bands = [step["band"] for step in search[0]] if search else []
    outcome.check("search through bands 8, 12, 14 and 15", bands == [8, 12, 14, 15], f"bands read {bands}")
    outcome.check("no CAL_DONE", first_change(events, "cal_done", 1) is None)
    return outcome


def relock(fits, folder):
    """Loss of lock and relock with AUTO_RELOCK: the ring runs 15 % slow for 400 ns after lock."""
    n = 16
    dip = 6.3e-6
    outcome = Outcome("relock", "N = 16, band override, AUTO_RELOCK, ring 15 % slow for 400 ns from 6.3 us")
    band = natural_band(fits, n)
    law = f"1 - 0.15 * (time > {dip:g}) * (time < {dip + 400e-9:g})"
    case = model.Case(n=n, band=band, stop=13.4e-6, law=law,
                      writes=[(AFTER_START, model.CTRL, model.ENABLE | model.AUTO_RELOCK | model.BAND_OVERRIDE)],
                      name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    end = float(result["time"][-1])
    rise = lock_span(outcome, result)
    outcome.check("LOCKED before the dip", rise is not None and rise < dip)
    lost = first_change(events, "locked", 0, dip)
    outcome.check("LOCKED clears", lost is not None, f"cleared at {lost * 1e6:.3f} us" if lost else "never cleared")
    if lost is None:
        return outcome
    again = [step for step in result["steps"] if step["begin"] > lost]
    outcome.check("recalibration starts", bool(again),
                  f"first preset {(again[0]['begin'] - lost) * 1e9:.0f} ns after loss" if again else "no preset")
    done = first_change(events, "cal_done", 1, lost)
    outcome.check("CAL_DONE again", done is not None)
    back = first_change(events, "locked", 1, lost)
    outcome.check("LOCKED again", back is not None and at_end(result, "locked"),
                  f"relocked at {back * 1e6:.3f} us" if back else "no relock")
    return outcome


def shortfall(fits, folder):
    """L8: 0.3 % short of the target with VCTRL clipped, after lock."""
    n = 16
    vdd = fits["vdd"]
    step = 6.3e-6
    outcome = Outcome("shortfall_0p3pct", "N = 16, band override, from 6.3 us the ring gives 0.3 % under the target"
                      " at the op-amp's upper clip")
    band = natural_band(fits, n)
    surface = model.oscillator(fits)
    at_clip = model.frequency(surface, vdd - model.CLIP, surface["bands"][band]["vband"])[0]
    factor = 0.997 * n * model.REFERENCE_HZ / at_clip
    case = model.Case(n=n, band=band, stop=9.2e-6, law=f"1 - {1 - factor:.6f} * (time > {step:g})",
                      name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    rise = lock_span(outcome, result)
    outcome.check("LOCKED before the shortfall", rise is not None and rise < step)
    lost = first_change(events, "locked", 0, step)
    outcome.check("LOCKED clears", lost is not None,
                  f"cleared {(lost - step) * 1e6:.3f} us after the shortfall" if lost else "never cleared")
    clipped = float(np.max(result["waves"]["vctrl"][result["time"] > step]))
    outcome.figures.update(factor=round(factor, 5), vctrl_max_v=round(clipped, 4))
    return outcome


def divider_refused(fits, folder):
    """M written to 3 and to 9 after calibration: refused, flagged, nothing else changes."""
    n = 16
    first, second = 640, 660
    outcome = Outcome("divider_refused", "N = 16, band and code override, M written to 3 at REF edge 640 and 9 at 660")
    band = natural_band(fits, n)
    case = model.Case(n=n, band=band, code=32, stop=2.25e-6,
                      writes=[(first, model.DIVIDER, 3), (second, model.DIVIDER, 9)],
                      reads=[(first - 4, model.STATUS), (first + 1, model.DIVIDER), (second - 4, model.STATUS),
                             (second + 1, model.DIVIDER), (second + 8, model.STATUS)],
                      name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    end = float(result["time"][-1])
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
    state_before = rdata(result, edge_time(case, first - 2)) >> 8 & 15
    state_after = rdata(result, end) >> 8 & 15
    outcome.check("STATE unchanged", state_before == state_after, f"STATE {state_before} then {state_after}")
    return outcome


def divider_rewrite(fits, folder):
    """L8: M rewritten from 8 to 7 while locked; calibration restarts and locks at N = 14."""
    old, new = 16, 14
    write = 1980
    outcome = Outcome("divider_rewrite", "band override, locked at N = 16, BAND then DIVIDER = 7 written at REF edge"
                      f" {write}")
    band_old, band_new = natural_band(fits, old), natural_band(fits, new)
    case = model.Case(n=new, band=band_old, stop=12.9e-6,
                      writes=[(AFTER_START, model.DIVIDER, old // 2), (write, model.BAND, band_new << 4),
                              (write + 1, model.DIVIDER, new // 2)],
                      name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    written = edge_time(case, write + 1)
    rise = lock_span(outcome, result)
    outcome.check("LOCKED at N = 16 before the write", rise is not None and rise < written)
    again = [step for step in result["steps"] if step["begin"] > written]
    outcome.check("calibration restarts", bool(again) and again[0]["begin"] - written < 24 * T,
                  f"first preset {(again[0]['begin'] - written) * 1e9:.0f} ns after the write" if again else "")
    outcome.check("M = 7 on the divider", word(result, "m", 4, float(result["time"][-1])) == new // 2)
    back = first_change(events, "locked", 1, written + 4 * T)
    outcome.check("LOCKED at N = 14", back is not None and at_end(result, "locked"),
                  f"relocked at {back * 1e6:.3f} us" if back else "no relock")
    elapsed, inside = settled_within(result["edges"], result["errors"], written)
    outcome.check("phase error settles at N = 14", inside,
                  f"settled {elapsed * 1e6:.3f} us after the write" if elapsed is not None else "never settled")
    return outcome


def restart(fits, folder):
    """START written during the gain count."""
    n = 16
    write = 500
    outcome = Outcome("start_while_calibrating", f"N = 16, START written again at REF edge {write}, during the count")
    case = model.Case(n=n, stop=2.25e-6, writes=[(write, model.CTRL, model.ENABLE | model.START)],
                      reads=[(write + 2, model.STATUS)], name=outcome.name)
    result = simulate(fits, case, folder, outcome)
    events = result["events"]
    written = edge_time(case, write)
    counting = [step for step in result["steps"] if step["preset"] in ("vpa", "vpb") and step["begin"] < written]
    outcome.check("count under way at the write", bool(counting))
    state = rdata(result, written + 3 * T) >> 8 & 15
    outcome.check("back to RESET", state == STATE_RESET, f"STATE {state}")
    again = [step for step in result["steps"] if step["begin"] > written]
    outcome.check("search starts over at band 8", bool(again) and again[0]["preset"] == "vmid" and again[0]["pump"]
                  and again[0]["band"] == 8,
                  f"first preset after the write: {again[0]['preset']} in band {again[0]['band']}" if again else "none")
    outcome.check("no CAL_DONE from the abandoned pass", first_change(events, "cal_done", 1) is None)
    return outcome


CASES = [
    ("relock", relock, ()),
    ("divider_rewrite", divider_rewrite, ()),
    ("shortfall_0p3pct", shortfall, ()),
    ("cold_start_n16", cold_start, (16,)),
    ("cold_start_n8", cold_start, (8,)),
    ("edge_low", window_edge, ("low",)),
    ("edge_high", window_edge, ("high",)),
    ("vctrl_drift", vctrl_drift, ()),
    ("fb_align_0ps", reference_alignment, (0.0,)),
    ("fb_align_plus2ps", reference_alignment, (2e-12,)),
    ("fb_align_minus2ps", reference_alignment, (-2e-12,)),
    ("code_error_m4", code_error, (4,)),
    ("code_error_m8", code_error, (8,)),
    ("six_steps", six_steps, ()),
    ("overlap_10pct", overlap, ()),
    ("divider_refused", divider_refused, ()),
    ("start_while_calibrating", restart, ()),
    ("slip_band", slip_read, ()),
    ("above_top_band", above_top, ()),
]


def run_case(entry, fits, folder):
    """One case in a worker process; an error becomes a failed case with its reason."""
    name, function, arguments = entry
    try:
        return function(fits, folder, *arguments)
    except (spice.SimulationFailed, measure.MeasurementError, model.ModelError, CaseError, FileNotFoundError) as exc:
        outcome = Outcome(name, "", error=str(exc))
        outcome.cpu = getattr(exc, "cpu", 0.0)
        return outcome


def run_cases(fits, folder, chosen=None, parallel=PARALLEL, report=None):
    """Every case, PARALLEL at a time, longest first; REPORT sees each outcome as it ends."""
    entries = [entry for entry in CASES if chosen is None or entry[0] in chosen]
    outcomes = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(run_case, entry, fits, folder) for entry in entries]
        for future in concurrent.futures.as_completed(futures):
            outcomes.append(future.result())
            if report:
                report(outcomes[-1])
    order = [entry[0] for entry in entries]
    return sorted(outcomes, key=lambda outcome: order.index(outcome.name))


def describe(outcome):
    verdict = "pass" if outcome.passed else "MISS"
    figures = ", ".join(f"{key} {value}" for key, value in outcome.figures.items())
    checks = "; ".join(f"{label}{' (' + detail + ')' if detail else ''}{'' if passed else ' FAILED'}"
                       for label, passed, detail in outcome.checks)
    text = f"case {outcome.name}: {verdict}, {outcome.cpu:.1f} s CPU"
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
    cases_cpu = sum(outcome.cpu for outcome in outcomes)
    figure("failures", len(unlisted), "d")
    figure("listed_misses", len(missed), "d")
    figure("cases", len(outcomes), "d")
    figure("reset_unknowns", unknowns, "d")
    figure("cases_cpu_s", cases_cpu, ".4g")
    figure("fits_cpu_s", fits["cpu_s"], ".4g")
    figure("cpu_s", cases_cpu + fits["cpu_s"] + reset_cpu, ".4g")
    broken = [outcome.name for outcome in outcomes if outcome.error]
    if broken:
        raise spice.SimulationFailed(f"cases that could not run: {', '.join(broken)}")
    return outcomes

# ==============================================================================
#  oscillator.py
#  Band range, overlap, gain and start of the ring oscillator
# ==============================================================================

import dataclasses
import os
import pathlib
import resource

import numpy as np

from . import corners, fits, kitcells, loop, measure, spice

BANDS     = 16
RATIO     = 8  # M of the divider on DIV_IN
POINTS    = 5  # VCTRL points from VLO to VHI
MIDDLE    = POINTS // 2
OUTPUT_HZ = (2.5e9, 5.0e9)

# ---- runs ------------------------------------------------------------------------
# Each deck runs at 50 points a cycle of its fastest ring, but never at a longer
# step than the loop decks at the corner: band 0 stopped with a time step too small
# at 7 ps. A ring's first zero crossing comes about 10 ps after its start from the
# .ic phases, and the half periods are settled to 0.02 % from the second crossing
# on, so a run of 1.6 cycles holds a whole settled period.
POINTS_PER_CYCLE = fits.POINTS_PER_CYCLE
SETTLE_CYCLES    = 0.3
RUN_CYCLES       = 1.6
GUESS_MARGIN     = 1.02
# Band 0 from VLO to VHI at each corner (ring bench), widened for the wire loads
FIRST_BAND_HZ = {"tt": (1.22e9, 1.85e9), "ss": (1.25e9, 1.80e9), "ff": (1.75e9, 2.60e9)}
# The trapezoidal rule shortens the period with the step, by up to 0.7 % in band 0
# at the capped step. The rings that give the range rows run again at half the step,
# and the two runs give their frequency at a zero step.
RANGE_RINGS = ((0, 0), (BANDS - 1, POINTS - 1))  # (band, VCTRL point)
# KLU gave the same frequencies to six digits for an eighth less CPU. The start
# runs solve an operating point first and keep the default solver for it.
OPTIONS = "method=trap rshunt=1e9 klu"

# ---- start from the latched state --------------------------------------------------
START_BANDS  = (0, 8, 15)
START_POINTS = (0, MIDDLE, POINTS - 1)
START_LABELS = ("vlo", "vmid", "vhi")
START_SHARE  = 0.8  # of VDD, on |P0 - N0|
START_WINDOW = 0.4e-9
START_CYCLES = 1.2  # after the window: a whole swing each way at the slowest ring


class OscillatorError(measure.MeasurementError):
    pass


# ==============================================================================
#  Measurements
# ==============================================================================

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise OscillatorError("a waveform needs four points or more, time and value of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise OscillatorError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise OscillatorError("time must rise strictly")
    return time, value


def zero_crossings(time, value, edge):
    """Times at which VALUE crosses zero, from the cubic through the four points around each.

    A straight line between two points scattered the ring's single periods by up
    to 0.04 % at 2 ps, the cubic by under 0.01 %."""
    time, value = _waveform(time, value)
    above = value >= 0
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise OscillatorError(f"edge must be 'rise' or 'fall', not {edge!r}")
    found = []
    for k in index:
        first = int(np.clip(k - 1, 0, len(time) - 4))
        t = time[first:first + 4]
        v = value[first:first + 4]

        # Lagrange cubic, bisected between the two points that bracket zero
        def cubic(x):
            total = 0.0
            for i in range(4):
                term = v[i]
                for j in range(4):
                    if j != i:
                        term *= (x - t[j]) / (t[i] - t[j])
                total += term
            return total

        low, high = time[k], time[k + 1]
        low_value = value[k]
        for _ in range(50):
            middle = (low + high) / 2
            middle_value = cubic(middle)
            if (middle_value >= 0) == (low_value >= 0):
                low, low_value = middle, middle_value
            else:
                high = middle
        found.append((low + high) / 2)
    return np.array(found)


def ring_frequency(time, wave, start):
    """Frequency from the whole periods of P0 - N0 between its first zero crossing after
    START and the last crossing of the same kind."""
    edges = np.sort(np.concatenate([zero_crossings(time, wave, "rise"), zero_crossings(time, wave, "fall")]))
    edges = edges[edges >= start]
    periods = (len(edges) - 1) // 2
    if periods < 1:
        raise OscillatorError(f"no whole period after {start:g} s")
    return float(periods / (edges[2 * periods] - edges[0]))


def zero_step(coarse, fine):
    """The frequency at a zero time step from runs at a step and at half of it.

    The trapezoidal rule's error in the period falls with the square of the step,
    so the fine run's error is a third of the gap between the two."""
    if not (np.isfinite(coarse) and np.isfinite(fine)) or coarse <= 0 or fine <= 0:
        raise OscillatorError("both frequencies of the extrapolation must be positive")
    if abs(coarse / fine - 1) > 0.05:
        raise OscillatorError(f"the runs at a step and at half of it differ by {100 * (coarse / fine - 1):.2f} %,"
                              " too far to extrapolate")
    return fine + (fine - coarse) / 3


def _curves(vctrl, frequency):
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 2 or frequency.shape[0] < 1 or frequency.shape[1] < 3:
        raise OscillatorError("the tuning curves must be one band or more at three VCTRL points or more")
    if vctrl.shape != (frequency.shape[1],):
        raise OscillatorError("there must be one VCTRL point for each column of frequencies")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise OscillatorError("a tuning point is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise OscillatorError("VCTRL must rise from VLO to VHI")
    if np.any(frequency <= 0):
        raise OscillatorError("a frequency is not positive")
    return vctrl, frequency


def band_overlap(frequency):
    """Overlap of each pair of neighbouring bands, in % of the narrower band's span.

    frequency: one row a band, from VLO in the first column to VHI in the last. The
    overlap of bands b and b + 1 is f_b(VHI) - f_b+1(VLO), negative for a gap.
    Returns the overlap of each pair (lower band first) and the lower band of the
    least one."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 2 or frequency.shape[0] < 2 or frequency.shape[1] < 2:
        raise OscillatorError("the overlap needs two bands or more, each from VLO to VHI")
    if not np.all(np.isfinite(frequency)):
        raise OscillatorError("a band edge is not finite")
    low, high = frequency[:, 0], frequency[:, -1]
    span = high - low
    if np.any(span <= 0):
        raise OscillatorError(f"band {int(np.nonzero(span <= 0)[0][0])} does not rise from VLO to VHI")
    narrower = np.minimum(span[:-1], span[1:])
    shares = 100 * (high[:-1] - low[1:]) / narrower
    return shares, int(np.argmin(shares))


def gain_deviation(vctrl, frequency):
    """Largest departure of each band's local gain from its secant over the window, in %.

    The local gain is the slope between neighbouring VCTRL points, the secant the
    slope from VLO to VHI. Returns the signed departure of largest size, one a band."""
    vctrl, frequency = _curves(vctrl, frequency)
    secant = (frequency[:, -1] - frequency[:, 0]) / (vctrl[-1] - vctrl[0])
    if np.any(secant <= 0):
        raise OscillatorError("a band's frequency does not rise over the window")
    local = np.diff(frequency, axis=1) / np.diff(vctrl)
    departure = 100 * (local / secant[:, None] - 1)
    worst = np.argmax(np.abs(departure), axis=1)
    return departure[np.arange(len(departure)), worst]


def start_time(time, wave, level):
    """First time |WAVE| reaches LEVEL, provided that the wave then swings through
    -LEVEL and +LEVEL once more each way (a whole cycle) before the record ends.

    Returns None for a ring that never starts or stops again, so the caller can
    report the case rather than fail on it."""
    time, wave = _waveform(time, wave)
    if not np.isfinite(level) or level <= 0:
        raise OscillatorError("the start level must be positive")
    outside = np.abs(wave) >= level
    if not np.any(outside):
        return None
    first = int(np.argmax(outside))
    if first == 0:
        raise OscillatorError("the record starts with the ring already swinging")
    before, after = abs(wave[first - 1]), abs(wave[first])
    began = time[first - 1] + (level - before) * (time[first] - time[first - 1]) / (after - before)
    sign = np.sign(wave[first])
    swings = 0
    for index in range(first + 1, len(wave)):
        if sign * wave[index] <= -level:
            sign, swings = -sign, swings + 1
            if swings == 2:
                return float(began)
    return None


def holds_output(frequency):
    """True for each band whose range from VLO to VHI meets the output range."""
    frequency = np.asarray(frequency, dtype=float)
    return (frequency.min(axis=1) <= OUTPUT_HZ[1]) & (frequency.max(axis=1) >= OUTPUT_HZ[0])


# ==============================================================================
#  Decks
# ==============================================================================

@dataclasses.dataclass
class Run:
    frequencies: list
    step: float
    stop: float
    cpu: float


def window_points(vlo, vhi, count=POINTS):
    """COUNT VCTRL points evenly from VLO to VHI, both ends included."""
    if not (np.isfinite(vlo) and np.isfinite(vhi)) or vhi <= vlo:
        raise OscillatorError(f"the window {vlo:.4g} to {vhi:.4g} V is empty")
    if count < 3:
        raise OscillatorError("a window needs three points or more")
    return [float(v) for v in np.linspace(vlo, vhi, count)]


def band_dac(label, code, vdd):
    """One band_dac at CODE through the logic's source resistance, FAST on the shared net."""
    lines = []
    for bit, level in enumerate(fits.bits(code, 4)):
        lines += fits.logic(f"band{bit}_{label}", level, vdd)
    lines.append(f"Xdac_{label} band3_{label} band2_{label} band1_{label} band0_{label} fast vband_{label} vdd 0"
                 " ulualf_band_dac")
    return lines


def band_levels(corner):
    """DC VBAND and the filter's input (vsel) of every code, from one operating point of
    16 band_dacs. Source stepping at once took a third of the CPU of gmin stepping."""
    lines = corner.includes("ulualf band_dac levels")
    lines += ["VDD vdd 0 {vdd}", *fits.logic("fast", 0, corner.vdd)]
    for code in range(BANDS):
        lines += band_dac(f"{code:02d}", code, corner.vdd)
        lines.append(f"Cw_vband_{code:02d} vband_{code:02d} 0 {{2f * wire * cscale}}")
    lines += [".options rshunt=1e12 gminsteps=0", ".control", "op"]
    for code in range(BANDS):
        lines += [f"let vband{code:02d} = v(vband_{code:02d})", f"let vsel{code:02d} = v(xdac_{code:02d}.vsel)",
                  f"print vband{code:02d} vsel{code:02d}"]
    lines += [".endc", ".end"]
    found, cpu = corner.run("band_levels", lines)
    names = [f"{kind}{code:02d}" for code in range(BANDS) for kind in ("vband", "vsel")]
    values = fits.require(found, names, "the band_dac levels")
    levels = [(values[2 * code], values[2 * code + 1]) for code in range(BANDS)]
    if any(not 0 < vband < corner.vdd for vband, _ in levels):
        raise OscillatorError("a VBAND level lies outside the supply")
    if np.any(np.diff([vband for vband, _ in levels]) <= 0):
        raise OscillatorError("VBAND does not rise with the band code")
    return levels, cpu


def ring_deck(corner, title, band, level, vctrls, latched=False):
    """Rings of one band at VCTRLS, each with the outbuf, its loads and the div at M = 8.

    VBAND comes from one band_dac at the band's code, started at its DC LEVEL so
    that its 0.3 us filter has nothing left to settle."""
    vdd = corner.vdd
    label = f"{band:02d}"
    lines = corner.includes(title)
    lines += ["VDD vdd 0 {vdd}", *fits.logic("fast", 0, vdd)]
    for bit, value in enumerate(fits.bits(RATIO, 4)):
        lines += fits.logic(f"m{bit}", value, vdd)
    lines += band_dac(label, band, vdd)
    vband, vsel = level
    lines.append(f".ic v(vband_{label})={vband:.6f} v(xdac_{label}.vsel)={vsel:.6f}")
    for index, vctrl in enumerate(vctrls):
        lines += fits.ring_instance(index, vctrl, vband=f"vband_{label}", divider=True)
        lines.append(f"Cw_vband{index} vband_{label} 0 {{2f * wire * cscale}}")
        lines.append(fits.start_state(index, vdd, latched=latched))
    return lines


def free_rings(corner, name, band, level, vctrls, slowest, fastest, step=None):
    """Rings of one band from their differential start; frequencies read after settling.

    The step is 50 points a cycle at FASTEST, within the loop's step, unless given.
    The run holds RUN_CYCLES at SLOWEST. A guess that proves too slow for the step,
    or too fast for the run, is corrected once."""
    cpu = 0.0
    cap = loop.MAX_STEP.get(corner.name, fits.RING_STEP_CAP)
    for attempt in range(2):
        used = step or min(1 / (POINTS_PER_CYCLE * fastest), cap)
        stop = RUN_CYCLES / slowest
        lines = ring_deck(corner, f"ulualf oscillator, {name}", band, level, vctrls)
        time, waves, used, spent = fits.ring_transient(corner, name, lines, len(vctrls), used, stop, options=OPTIONS)
        cpu += spent
        try:
            frequencies = [ring_frequency(time, wave, SETTLE_CYCLES / slowest) for wave in waves]
        except OscillatorError:
            if attempt:
                raise
            slowest /= 1.3
            continue
        if used * max(frequencies) * 50 > 1 + 1e-9:
            if attempt or step:
                raise OscillatorError(f"{name}: the run holds fewer than 50 points a cycle")
            fastest = max(frequencies) * GUESS_MARGIN
            slowest = min(slowest, min(frequencies) / GUESS_MARGIN)
            continue
        return Run(frequencies=frequencies, step=used, stop=stop, cpu=cpu)
    raise OscillatorError(f"{name}: no run met its time step and length")


def band_guess(band, measured, corner_name):
    """Slowest and fastest frequency to expect in BAND, from the two bands below it."""
    if band == 0:
        return FIRST_BAND_HZ.get(corner_name, fits.FIRST_BAND_HZ)
    below = np.asarray(measured[band - 1])
    if band == 1:
        growth_low = growth_high = 1.2
    else:
        twice = np.asarray(measured[band - 2])
        growth_low, growth_high = below[0] / twice[0], below[-1] / twice[-1]
    return below[0] * growth_low / GUESS_MARGIN, below[-1] * growth_high * GUESS_MARGIN


def half_step(corner, band, level, vctrl, coarse, frequency):
    """One ring of BAND again at half the step of the band's run; its frequency at a zero step."""
    fine = free_rings(corner, f"band{band:02d}_half_step", band, level, [vctrl], frequency / GUESS_MARGIN,
                      frequency, step=coarse.step / 2)
    if abs(fine.step - coarse.step / 2) > 1e-18:
        raise OscillatorError(f"band {band}: the run at half the step took {fine.step * 1e12:.3f} ps")
    return zero_step(frequency, fine.frequencies[0]), fine.cpu


def run_starts(corner, band, level, vctrls, slowest, fastest):
    """Rings of BAND released from the latched state after an operating point with it held.

    Returns the start time of each ring, None where it did not start."""
    name = f"start_band{band:02d}"
    step = min(1 / (POINTS_PER_CYCLE * fastest), loop.MAX_STEP.get(corner.name, fits.RING_STEP_CAP))
    stop = START_WINDOW + START_CYCLES / slowest
    lines = ring_deck(corner, f"ulualf oscillator, {name}", band, level, vctrls, latched=True)
    time, waves, used, cpu = fits.ring_transient(corner, name, lines, len(vctrls), step, stop, uic=False)
    return [start_time(time, wave, START_SHARE * corner.vdd) for wave in waves], used, stop, cpu


# ==============================================================================
#  Bench
# ==============================================================================

def process_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.cpu_seconds() + own.ru_utime + own.ru_stime


def corner_of(setup):
    """The block decks' corner of a bench setup, with the kit cells in its folder."""
    under_signoff = os.environ.get("SIGNOFF_DIR") and setup.corner == os.environ.get("SIGNOFF_CORNER")
    point = corners.from_environment() if under_signoff else corners.corner(setup.corner)
    folder = pathlib.Path(setup.folder).resolve()
    kitcells.write(folder / "kit_cells.spice")
    return fits.Corner(header=pathlib.Path(setup.header).resolve(), cells=[pathlib.Path(c) for c in setup.cells],
                       folder=folder, vdd=float(setup.vdd), rscale=point["rscale"], cscale=float(setup.cscale),
                       name=setup.corner)


def write_table(path, vctrls, measured, steps):
    rows = [(band, vctrls[index], measured[band][index], steps[band])
            for band in range(len(measured)) for index in range(len(vctrls))]
    np.savetxt(path, rows, fmt=["%d", "%.6f", "%.6e", "%.4e"],
               header="band, VCTRL (V), frequency (Hz), time step of the run (s)")


def bench(setup, lock, log, figure):
    began = process_cpu()
    corner = corner_of(setup)

    # Comparator window
    bias, bias_cpu = fits.run_bias(corner)
    vctrls = window_points(bias["vlo"], bias["vhi"])
    levels, levels_cpu = band_levels(corner)
    log(f"bias and band_dac operating points: {bias_cpu + levels_cpu:.1f} s CPU")
    log("window " + ", ".join(f"{v:.4f}" for v in vctrls) + " V; VBAND "
        + ", ".join(f"{v:.4f}" for v, _ in levels) + " V")

    # Tuning curves
    runs, measured = [], []
    for band in range(BANDS):
        slowest, fastest = band_guess(band, measured, corner.name)
        run = free_rings(corner, f"band{band:02d}", band, levels[band], vctrls, slowest, fastest)
        runs.append(run)
        measured.append(run.frequencies)
        log(f"band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in run.frequencies) + " GHz, step"
            f" {run.step * 1e12:.3f} ps, {run.cpu:.1f} s CPU")
    measured = np.array(measured)
    rising = np.all(np.diff(measured, axis=1) > 0, axis=1)
    for band in np.nonzero(~rising)[0]:
        log(f"band {band}: the frequency does not rise at every VCTRL point")

    # Range rings at a zero step
    zero = {}
    for band, index in RANGE_RINGS:
        zero[band, index], spent = half_step(corner, band, levels[band], vctrls[index], runs[band],
                                             measured[band, index])
        log(f"band {band} at {vctrls[index]:.4f} V: {measured[band, index] / 1e9:.5f} GHz at"
            f" {runs[band].step * 1e12:.3f} ps, {zero[band, index] / 1e9:.5f} GHz at a zero step, {spent:.1f} s CPU")
    write_table(corner.folder / "tuning.txt", vctrls, measured, [run.step for run in runs])

    overlaps, least = band_overlap(measured)
    deviations = gain_deviation(vctrls, measured)
    held = holds_output(measured)
    secants = (measured[:, -1] - measured[:, 0]) / (vctrls[-1] - vctrls[0])
    low, high = zero[RANGE_RINGS[0]], zero[RANGE_RINGS[1]]
    figure("vlo_v", vctrls[0], ".5f")
    figure("vhi_v", vctrls[-1], ".5f")
    figure("f_low_ghz", low / 1e9, ".5f")
    figure("f_high_ghz", high / 1e9, ".5f")
    figure("f_low_run_step_ghz", measured[RANGE_RINGS[0]] / 1e9, ".5f")
    figure("f_high_run_step_ghz", measured[RANGE_RINGS[1]] / 1e9, ".5f")
    figure("step_error_low_pct", 100 * (measured[RANGE_RINGS[0]] / low - 1), ".3g")
    figure("step_error_high_pct", 100 * (measured[RANGE_RINGS[1]] / high - 1), ".3g")
    figure("overlap_min_pct", overlaps[least], ".4g")
    figure("overlap_min_band", least, "d")
    worst = int(np.argmax(np.abs(deviations)))
    figure("kvco_dev_max_pct", abs(deviations[worst]), ".4g")
    figure("kvco_dev_max_band", worst, "d")
    if np.any(held):
        inside = np.nonzero(held)[0]
        worst_held = int(inside[np.argmax(np.abs(deviations[inside]))])
        figure("kvco_dev_held_max_pct", abs(deviations[worst_held]), ".4g")
        figure("kvco_dev_held_max_band", worst_held, "d")
    for band in range(BANDS):
        figure(f"f_lo_band{band}_ghz", measured[band, 0] / 1e9, ".5f")
        figure(f"f_hi_band{band}_ghz", measured[band, -1] / 1e9, ".5f")
        figure(f"kvco_band{band}_ghz_per_v", secants[band] / 1e9, ".4g")
        figure(f"kvco_dev_band{band}_pct", deviations[band], ".4g")
        figure(f"holds_output_band{band}", int(held[band]), "d")
        if band < BANDS - 1:
            figure(f"overlap_band{band}_pct", overlaps[band], ".4g")
    figure("rising_bands", int(np.count_nonzero(rising)), "d")
    figure("points_per_cycle_min", min(1 / (run.step * max(run.frequencies)) for run in runs), ".4g")
    figure("step_max_ps", max(run.step for run in runs) * 1e12, ".4g")

    # Start from the latched state (second review, case S2)
    started, times = 0, []
    for band in START_BANDS:
        points = [vctrls[index] for index in START_POINTS]
        frequencies = [measured[band][index] for index in START_POINTS]
        found, step, stop, spent = run_starts(corner, band, levels[band], points, min(frequencies) / GUESS_MARGIN,
                                              max(frequencies) * GUESS_MARGIN)
        log(f"band {band} from the latched state: " + ", ".join("no start" if value is None else
                                                                 f"{value * 1e12:.1f} ps" for value in found)
            + f", step {step * 1e12:.3f} ps, {spent:.1f} s CPU")
        for label, value in zip(START_LABELS, found):
            case = f"start_band{band}_{label}"
            if value is None:
                log(f"band {band} at {label.upper()}: no start within {stop * 1e9:.3f} ns of the latched state")
                figure(f"{case}_started", 0, "d")
                continue
            started += 1
            times.append(value)
            figure(f"{case}_started", 1, "d")
            figure(f"{case}_ps", value * 1e12, ".4g")
    figure("start_cases", len(START_BANDS) * len(START_POINTS), "d")
    figure("start_count", started, "d")
    if times:
        figure("start_worst_ps", max(times) * 1e12, ".4g")
    figure("cpu_s", process_cpu() - began, ".4g")

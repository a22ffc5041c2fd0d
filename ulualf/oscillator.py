# ==============================================================================
#  oscillator.py
#  Band range, overlap, gain and start of the ring oscillator
# ==============================================================================

import dataclasses
import os
import pathlib
import resource

import numpy as np

from . import corners, fits, kitcells, logic_bench, loop, measure, spice

BANDS     = 16
RATIO     = 8  # M of the divider on DIV_IN
POINTS    = 5  # VCTRL points from VLO to VHI
MIDDLE    = POINTS // 2
OUTPUT_HZ = (2.5e9, 5.0e9)

# ---- runs ------------------------------------------------------------------------
# Each deck runs at 50 points a cycle of its fastest ring, but never at a longer
# step than the loop decks at the corner: band 0 stopped with a time step too small
# at 7 ps. A ring's first zero crossing comes within about 10 ps of its start from
# the .ic phases, and the half periods are settled to 0.02 % from the second
# crossing on, so a ring is measured from its second crossing and a run of 1.6
# cycles holds a whole settled period.
POINTS_PER_CYCLE = fits.POINTS_PER_CYCLE
RUN_CYCLES       = 1.6
SETTLED_FROM     = 1  # crossings before the measured periods
GUESS_MARGIN     = 1.02
# A run that leaves a ring short of a settled period is run again, longer: to
# where the missing crossings fall due from the ring's last half period, or 2.5
# times as long where the ring has not crossed twice. The first half period from
# the .ic phases runs about 16 % short, hence the margin.
RUN_TRIES        = 4
ESTIMATE_MARGIN  = 1.25
EXTEND           = 2.5
# Band 0 from VLO to VHI at each corner (ring bench), widened for the wire loads.
# The crossing points start from the generic guess and extend the run as needed.
FIRST_BAND_HZ = {"tt": (1.22e9, 1.85e9), "ss": (1.25e9, 1.80e9), "ff": (1.75e9, 2.60e9)}
# The trapezoidal rule shortens the period with the step, by up to 0.9 % in band 0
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

# ---- supply pushing ----------------------------------------------------------------
# The band that the search picks for 5 GHz, at the VCTRL of 5 GHz, with VDD 1 %
# either side of the corner's. Single half periods scatter by up to 0.1 % at this
# step, and one period a run moved the pushing by up to 1 % against four, so each
# run holds four settled periods.
PUSH_HZ      = OUTPUT_HZ[1]
PUSH_SHARES  = (-0.01, 0.01)  # of VDD
PUSH_CYCLES  = 4.6
PUSH_MARGIN  = 1.05
JITTER_LIMIT = 5e-12  # rms, 10 kHz to 100 MHz (row jitter)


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


def ring_crossings(time, wave):
    """Zero crossings of P0 - N0 of both kinds, in time order."""
    return np.sort(np.concatenate([zero_crossings(time, wave, "rise"), zero_crossings(time, wave, "fall")]))


def ring_frequency(time, wave, settled=SETTLED_FROM):
    """Frequency from the whole periods of P0 - N0 between its crossing number SETTLED
    (counted from zero) and the last crossing of the same kind."""
    if settled < 0:
        raise OscillatorError("the settled crossing cannot come before the first")
    edges = ring_crossings(time, wave)[settled:]
    periods = (len(edges) - 1) // 2
    if periods < 1:
        raise OscillatorError(f"no whole period after the first {settled} crossings")
    return float(periods / (edges[2 * periods] - edges[0]))


def run_length(edges, stop, settled=SETTLED_FROM):
    """Stop time of a run that will hold a settled whole period of a ring whose run to
    STOP crossed zero at EDGES.

    The missing crossings fall due at the ring's last half period, with
    ESTIMATE_MARGIN to spare; a ring that has not crossed twice gets EXTEND times
    the run. A ring that already holds the period keeps STOP."""
    edges = np.asarray(edges, dtype=float)
    if not np.isfinite(stop) or stop <= 0:
        raise OscillatorError("the run's stop time must be positive")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0) \
            or (len(edges) and (edges[0] < 0 or edges[-1] > stop * (1 + 1e-6))):
        raise OscillatorError("the crossings must rise strictly inside the run")
    needed = settled + 3
    if len(edges) >= needed:
        return float(stop)
    if len(edges) < 2:
        return float(stop * EXTEND)
    half = edges[-1] - edges[-2]
    return float(max(edges[-1] + (needed - len(edges)) * half * ESTIMATE_MARGIN, stop * GUESS_MARGIN))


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


def search_band(vctrls, frequency, target=PUSH_HZ):
    """The band in which the band search ends for TARGET, or None off either end.

    Each band reads high where even VHI leaves it below TARGET, low where VLO
    already puts it above, and inside otherwise, as the comparators see the lock
    voltage after each step of the search."""
    _, frequency = _curves(vctrls, frequency)
    if frequency.shape[0] != BANDS:
        raise OscillatorError(f"the band search needs {BANDS} bands")
    if not np.isfinite(target) or target <= 0:
        raise OscillatorError("the target frequency must be positive")

    def read(band, step):
        if frequency[band, -1] < target:
            return "H"
        if frequency[band, 0] > target:
            return "L"
        return "I"

    _, band = logic_bench.search_rule(read)
    return band


def lock_point(vctrls, curve, target=PUSH_HZ):
    """VCTRL at which one band's tuning curve meets TARGET, and the gain there.

    The curve is the polynomial through every point, solved by bisection between
    the two points that bracket TARGET."""
    vctrls, frequency = _curves(vctrls, [curve])
    curve = frequency[0]
    if np.any(np.diff(curve) <= 0):
        raise OscillatorError("the band's frequency does not rise at every VCTRL point")
    if not curve[0] <= target <= curve[-1]:
        raise OscillatorError(f"the band does not reach {target / 1e9:.4g} GHz inside the window")
    polynomial = np.polynomial.Polynomial.fit(vctrls, curve, len(vctrls) - 1)
    index = int(np.clip(np.searchsorted(curve, target), 1, len(curve) - 1))
    low, high = vctrls[index - 1], vctrls[index]
    for _ in range(60):
        middle = (low + high) / 2
        if polynomial(middle) < target:
            low = middle
        else:
            high = middle
    vctrl = (low + high) / 2
    return float(vctrl), float(polynomial.deriv()(vctrl))


def pushing(supplies, frequencies):
    """Frequency per volt of VDD: the slope of the straight line through the runs."""
    supplies = np.asarray(supplies, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if supplies.ndim != 1 or supplies.shape != frequencies.shape or len(supplies) < 2:
        raise OscillatorError("the pushing needs two runs or more, one frequency for each supply")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(frequencies))):
        raise OscillatorError("a supply or frequency of the pushing is not finite")
    if np.any(supplies <= 0) or np.any(frequencies <= 0):
        raise OscillatorError("supplies and frequencies must be positive")
    if np.any(np.diff(supplies) <= 0):
        raise OscillatorError("the supplies must rise from run to run")
    return float(np.polyfit(supplies, frequencies, 1)[0])


def ripple_limit(offsets, push, response, rj, limit=JITTER_LIMIT, carrier=PUSH_HZ):
    """Peak amplitude of a sine on VDD at each of OFFSETS that brings the jitter to LIMIT.

    A ripple of peak a at f moves the ring's frequency by PUSH a, and so its phase
    by PUSH a / f radians peak. The loop passes 1 - H of that to the output, where
    the sine's rms timing adds in power to the random jitter RJ. push: Hz/V;
    response: the closed loop H at OFFSETS, 1 at low frequency."""
    offsets = np.asarray(offsets, dtype=float)
    response = np.asarray(response, dtype=complex)
    if offsets.ndim != 1 or len(offsets) < 1 or response.shape != offsets.shape:
        raise OscillatorError("there must be one closed-loop response for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(response))) or np.any(offsets <= 0):
        raise OscillatorError("the offsets must be positive and the response finite")
    if not np.isfinite(push) or push == 0:
        raise OscillatorError("the pushing must be finite and not zero")
    if not (np.isfinite(rj) and np.isfinite(limit) and np.isfinite(carrier)) or not 0 <= rj < limit \
            or carrier <= 0:
        raise OscillatorError("the random jitter must lie below the limit, and the carrier be positive")
    spare = np.sqrt(limit ** 2 - rj ** 2)
    passed = np.abs(1 - response)
    with np.errstate(divide="ignore"):
        return np.sqrt(2) * 2 * np.pi * carrier * spare * offsets / (abs(push) * passed)


# ==============================================================================
#  Decks
# ==============================================================================

@dataclasses.dataclass
class Run:
    frequencies: list
    step: float
    stop: float
    cpu: float
    runs: int = 1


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


def supply_line(supply):
    return "VDD vdd 0 {vdd}" if supply is None else f"VDD vdd 0 {supply:.6g}"


def band_levels(corner, supply=None, codes=range(BANDS)):
    """DC VBAND and the filter's input (vsel) of each code, from one operating point of
    a band_dac for each, on SUPPLY (the corner's VDD by default) with the band code
    from the logic at the corner's VDD. Source stepping at once took a third of the
    CPU of gmin stepping."""
    codes = list(codes)
    top = corner.vdd if supply is None else supply
    lines = corner.includes("ulualf band_dac levels")
    lines += [supply_line(supply), *fits.logic("fast", 0, corner.vdd)]
    for code in codes:
        lines += band_dac(f"{code:02d}", code, corner.vdd)
        lines.append(f"Cw_vband_{code:02d} vband_{code:02d} 0 {{2f * wire * cscale}}")
    lines += [".options rshunt=1e12 gminsteps=0", ".control", "op"]
    for code in codes:
        lines += [f"let vband{code:02d} = v(vband_{code:02d})", f"let vsel{code:02d} = v(xdac_{code:02d}.vsel)",
                  f"print vband{code:02d} vsel{code:02d}"]
    lines += [".endc", ".end"]
    name = "band_levels" if supply is None else f"band_levels_{supply * 1e3:.1f}mv"
    found, cpu = corner.run(name, lines)
    names = [f"{kind}{code:02d}" for code in codes for kind in ("vband", "vsel")]
    values = fits.require(found, names, "the band_dac levels")
    levels = [(values[2 * index], values[2 * index + 1]) for index in range(len(codes))]
    if any(not 0 < vband < top for vband, _ in levels):
        raise OscillatorError("a VBAND level lies outside the supply")
    if np.any(np.diff([vband for vband, _ in levels]) <= 0):
        raise OscillatorError("VBAND does not rise with the band code")
    return levels, cpu


def ring_deck(corner, title, band, level, vctrls, latched=False, supply=None):
    """Rings of one band at VCTRLS, each with the outbuf, its loads and the div at M = 8.

    VBAND comes from one band_dac at the band's code, started at its DC LEVEL so
    that its 0.3 us filter has nothing left to settle. A SUPPLY moves the VDD of
    the ring, band_dac, outbuf and div alone. The band code, M and FAST come from
    the logic, and the clock tree's buffers have a supply of their own (VDD_LOAD),
    both at the corner's VDD."""
    vdd = corner.vdd
    top = vdd if supply is None else supply
    label = f"{band:02d}"
    lines = corner.includes(title)
    lines += [supply_line(supply), *fits.logic("fast", 0, vdd)]
    if supply is not None:
        lines.append("VDD_LOAD vdd_load 0 {vdd}")
    for bit, value in enumerate(fits.bits(RATIO, 4)):
        lines += fits.logic(f"m{bit}", value, vdd)
    lines += band_dac(label, band, vdd)
    vband, vsel = level
    lines.append(f".ic v(vband_{label})={vband:.6f} v(xdac_{label}.vsel)={vsel:.6f}")
    for index, vctrl in enumerate(vctrls):
        lines += fits.ring_instance(index, vctrl, vband=f"vband_{label}", divider=True,
                                    load_supply="vdd" if supply is None else "vdd_load")
        lines.append(f"Cw_vband{index} vband_{label} 0 {{2f * wire * cscale}}")
        lines.append(fits.start_state(index, top, latched=latched))
    return lines


def step_cap(corner):
    """The loop decks' longest step at the corner, or at the locked corner with its devices."""
    try:
        locked = corners.locked_corner(corner.name)
    except KeyError:
        locked = corner.name
    return loop.MAX_STEP.get(locked, fits.RING_STEP_CAP)


def free_rings(corner, name, band, level, vctrls, slowest, fastest, step=None, cycles=RUN_CYCLES, supply=None):
    """Rings of one band from their differential start; frequencies from their settled periods.

    The step is 50 points a cycle at FASTEST, within the loop's step, unless given.
    The first run holds CYCLES at SLOWEST. A run that leaves a ring short of a
    settled whole period is run again to the length that the ring's crossings
    call for, and one that proves too coarse for the fastest ring at a finer
    step, RUN_TRIES runs in all."""
    cpu = 0.0
    used = step or min(1 / (POINTS_PER_CYCLE * fastest), step_cap(corner))
    stop = cycles / slowest
    for runs in range(1, RUN_TRIES + 1):
        lines = ring_deck(corner, f"ulualf oscillator, {name}", band, level, vctrls, supply=supply)
        time, waves, used, spent = fits.ring_transient(corner, name, lines, len(vctrls), used, stop, options=OPTIONS)
        cpu += spent
        edges = [ring_crossings(time, wave) for wave in waves]
        longer = max(run_length(found, stop) for found in edges)
        if longer > stop:
            stop = longer
            continue
        frequencies = [ring_frequency(time, wave) for wave in waves]
        if used * max(frequencies) * 50 > 1 + 1e-9:
            if step:
                raise OscillatorError(f"{name}: the run holds fewer than 50 points a cycle")
            used = min(1 / (POINTS_PER_CYCLE * max(frequencies) * GUESS_MARGIN), step_cap(corner))
            continue
        return Run(frequencies=frequencies, step=used, stop=stop, cpu=cpu, runs=runs)
    raise OscillatorError(f"{name}: no settled whole period at 50 points a cycle in every ring after {RUN_TRIES}"
                          f" runs, the last to {stop * 1e9:.3f} ns")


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
    step = min(1 / (POINTS_PER_CYCLE * fastest), step_cap(corner))
    stop = START_WINDOW + START_CYCLES / slowest
    lines = ring_deck(corner, f"ulualf oscillator, {name}", band, level, vctrls, latched=True)
    time, waves, used, cpu = fits.ring_transient(corner, name, lines, len(vctrls), step, stop, uic=False)
    return [start_time(time, wave, START_SHARE * corner.vdd) for wave in waves], used, stop, cpu


def run_pushing(corner, band, vctrl, frequency):
    """One ring of BAND at VCTRL on each supply of PUSH_SHARES, all at one step, with
    VBAND from the band_dac's operating point on the same supply.

    Returns the supplies, the frequencies, the step and the CPU."""
    supplies = [corner.vdd * (1 + share) for share in PUSH_SHARES]
    step = min(1 / (POINTS_PER_CYCLE * frequency * PUSH_MARGIN), step_cap(corner))
    frequencies, cpu = [], 0.0
    for supply in supplies:
        (level,), spent = band_levels(corner, supply, [band])
        cpu += spent
        run = free_rings(corner, f"push_band{band:02d}_{supply * 1e3:.1f}mv", band, level, [vctrl],
                         frequency / PUSH_MARGIN, frequency * PUSH_MARGIN, step=step, cycles=PUSH_CYCLES,
                         supply=supply)
        if abs(run.step - step) > 1e-18:
            raise OscillatorError(f"the pushing run at {supply:.4f} V took a step of {run.step * 1e12:.3f} ps,"
                                  f" not the {step * 1e12:.3f} ps of the others")
        frequencies.append(run.frequencies[0])
        cpu += run.cpu
    return supplies, frequencies, step, cpu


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
            f" {run.step * 1e12:.3f} ps, {run.stop * 1e9:.3f} ns, {run.runs} run{'s' if run.runs > 1 else ''},"
            f" {run.cpu:.1f} s CPU")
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
    figure("band_runs_max", max(run.runs for run in runs), "d")

    # Supply pushing in the band of 5 GHz
    push_band = search_band(vctrls, measured)
    figure("pushing_measured", int(push_band is not None), "d")
    if push_band is None:
        log(f"no band holds {PUSH_HZ / 1e9:g} GHz at this corner: the supply pushing is not measured")
    else:
        vctrl, kvco = lock_point(vctrls, measured[push_band])
        supplies, frequencies, step, spent = run_pushing(corner, push_band, vctrl, PUSH_HZ)
        push = pushing(supplies, frequencies)
        log(f"band {push_band} at {vctrl:.4f} V: " + ", ".join(f"{f / 1e9:.5f} GHz at {v:.4f} V"
                                                                for v, f in zip(supplies, frequencies))
            + f", step {step * 1e12:.3f} ps, {spent:.1f} s CPU")
        figure("pushing_band", push_band, "d")
        figure("pushing_vctrl_v", vctrl, ".5f")
        figure("pushing_f_low_ghz", frequencies[0] / 1e9, ".5f")
        figure("pushing_f_high_ghz", frequencies[-1] / 1e9, ".5f")
        figure("pushing_mhz_per_mv", push / 1e6 / 1e3, ".4g")
        figure("pushing_kvco_mhz_per_mv", kvco / 1e6 / 1e3, ".4g")
        figure("pushing_over_kvco", push / kvco, ".3g")
        figure("pushing_step_ps", step * 1e12, ".4g")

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

# ==============================================================================
#  noise.py
#  Phase-noise budget from sensitivities and device noise
# ==============================================================================
"""Every density here is single-sided. L(f) is the single-sideband phase noise,
half the single-sided phase density S_phi(f), in 1/Hz (10 log10 gives dBc/Hz).

Ring (Hajimiri and Lee, 'A General Theory of Phase Noise in Electrical
Oscillators'; Demir, Mehrotra and Roychowdhury, 'Phase Noise in Oscillators: A
Unifying Theory and Numerical Methods for Characterization'). A charge q into
node k at phase x of the cycle advances every later edge by h_k(x) q, with h in
s/C (h = Gamma / (2 pi f0 q_max) in Hajimiri and Lee's terms). A noise current
i_k(t) then makes the timing error a random walk whose variance grows as c t,

    c = sum_k < h_k(x)^2 S_k(x) > / 2,

with < > the mean over one cycle and S_k(x) the white density of the node's
short-circuit noise current at phase x. Demir's Lorentzian
L = f0^2 c / (pi^2 f0^4 c^2 + f^2) is f0^2 c / f^2 at every offset of the band,
so the white part is

    L_white(f) = f0^2 c / f^2.

Flicker noise is slow against the cycle, so only the cycle mean of the
sensitivity converts it (Hajimiri and Lee, upconversion through Gamma_dc). A
device d whose flicker density at node k is S_kd(x, f) = alpha_kd(x)^2 S_d(f)
gives

    L_flicker(f) = f0^2 / (2 f^2) sum_k sum_d < h_k(x) sqrt(S_kd(x, f)) >^2.

Loop (linear continuous-time loop, H = G / (1 + G) with H(0) = 1). A source
at the oscillator's input with open-loop phase noise L_open reaches the output
as L_open |1 - H|^2. A voltage noise S_v at an input of gain K (Hz/V) has
L_open = K^2 S_v / (2 f^2). A source at the detector with density S_x and gain
g (radians at the reference per unit of x) reaches the output as
g^2 S_x |N H|^2 / 2.

Random jitter over the band is rj = sqrt(2 integral L df) / (2 pi f0)."""

import numpy as np

from .measure import MeasurementError, crossings

BAND = (1e4, 1e8)
CARRIER = 5e9


# ==============================================================================
#  Checks
# ==============================================================================
def _vector(values, name, positive=False):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementError(f"{name} must be one-dimensional with two values or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise MeasurementError(f"{name} must be positive")
    return values


def _spectrum(frequencies, density, name="the density"):
    frequencies = _vector(frequencies, "the frequencies", positive=True)
    density = np.asarray(density, dtype=float)
    if density.shape != frequencies.shape:
        raise MeasurementError(f"{name} does not match the frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError(f"{name} holds a negative or non-finite value")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the frequencies must rise strictly")
    return frequencies, density


# ==============================================================================
#  Integration
# ==============================================================================
def offsets(per_decade=50, band=BAND):
    count = int(round(np.log10(band[1] / band[0]) * per_decade)) + 1
    return np.logspace(np.log10(band[0]), np.log10(band[1]), count)


def integrate(frequencies, density, band=BAND):
    """Integral of DENSITY over BAND, exact for a power law between neighbouring points."""
    frequencies, density = _spectrum(frequencies, density)
    low, high = band
    if not (0 < low < high) or low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is not inside the frequencies given")
    inside = (frequencies > low) & (frequencies < high)
    f = np.concatenate([[low], frequencies[inside], [high]])
    d = np.concatenate([[_at(frequencies, density, low)], density[inside], [_at(frequencies, density, high)]])
    total = 0.0
    for f0, f1, d0, d1 in zip(f[:-1], f[1:], d[:-1], d[1:]):
        if d0 > 0 and d1 > 0:
            slope = np.log(d1 / d0) / np.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += d0 * f0 * np.log(f1 / f0)
            else:
                total += d0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
        else:
            total += 0.5 * (d0 + d1) * (f1 - f0)
    return float(total)


def _at(frequencies, density, frequency):
    """DENSITY at FREQUENCY, log-log between neighbours (linear where a value is zero)."""
    index = int(np.clip(np.searchsorted(frequencies, frequency) - 1, 0, len(frequencies) - 2))
    f0, f1, d0, d1 = frequencies[index], frequencies[index + 1], density[index], density[index + 1]
    if d0 > 0 and d1 > 0:
        return float(d0 * (d1 / d0) ** (np.log(frequency / f0) / np.log(f1 / f0)))
    return float(d0 + (d1 - d0) * (frequency - f0) / (f1 - f0))


def resample(frequencies, density, grid):
    """DENSITY carried onto GRID, log-log between points; GRID must lie inside the frequencies."""
    frequencies, density = _spectrum(frequencies, density)
    grid = _vector(grid, "the grid", positive=True)
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError("the grid reaches outside the frequencies given")
    return np.array([_at(frequencies, density, f) for f in grid])


def rms_jitter(frequencies, ssb, carrier=CARRIER, band=BAND):
    """Random jitter in seconds from single-sideband phase noise L(f) in 1/Hz."""
    if carrier <= 0:
        raise MeasurementError("the carrier must be positive")
    return float(np.sqrt(2 * integrate(frequencies, ssb, band)) / (2 * np.pi * carrier))


def shares(jitters):
    """Each source's part of the total power in per cent, from rms figures that add in power."""
    if not jitters:
        raise MeasurementError("no sources to share")
    values = {name: float(value) for name, value in jitters.items()}
    if any(not np.isfinite(value) or value < 0 for value in values.values()):
        raise MeasurementError("a source's jitter is negative or not finite")
    total = sum(value ** 2 for value in values.values())
    if total <= 0:
        raise MeasurementError("every source is zero")
    return {name: 100 * value ** 2 / total for name, value in values.items()}


def dominant(jitters):
    percent = shares(jitters)
    return max(percent, key=percent.get)


# ==============================================================================
#  Loop shaping
# ==============================================================================
def closed_loop(frequencies, impedance, icp, kvco, n):
    """H = G / (1 + G) with G = ICP / (2 pi) Z 2 pi KVCO / (s N); Z is VCTRL per ampere sunk at VCP."""
    frequencies = _vector(frequencies, "the frequencies", positive=True)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequencies.shape or not np.all(np.isfinite(impedance)):
        raise MeasurementError("the filter impedance does not match the frequencies")
    if icp <= 0 or kvco <= 0 or n <= 0:
        raise MeasurementError("ICP, KVCO and N must be positive")
    s = 2j * np.pi * frequencies
    gain = icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / (s * n)
    return gain / (1 + gain)


def _shaping(ssb, response, name):
    ssb = np.asarray(ssb, dtype=float)
    response = np.asarray(response, dtype=complex)
    if ssb.shape != response.shape or ssb.ndim != 1:
        raise MeasurementError(f"{name}: the density and the response must be of equal length")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0) or not np.all(np.isfinite(response)):
        raise MeasurementError(f"{name}: a value is negative or not finite")
    return ssb, response


def oscillator_side(ssb_open, response):
    """Output phase noise of a source at the oscillator: its open-loop L times |1 - H|^2."""
    ssb_open, response = _shaping(ssb_open, response, "oscillator side")
    return ssb_open * np.abs(1 - response) ** 2


def detector_side(density, gain, n, response):
    """Output phase noise of a source at the detector: gain^2 S |N H|^2 / 2."""
    density, response = _shaping(density, response, "detector side")
    if gain <= 0 or n <= 0:
        raise MeasurementError("the detector gain and N must be positive")
    return gain ** 2 * density * np.abs(n * response) ** 2 / 2


def voltage_phase_noise(frequencies, density, gain):
    """Open-loop L of a voltage noise S_v (V^2/Hz) at an oscillator input of GAIN Hz/V."""
    frequencies, density = _spectrum(frequencies, density)
    if gain <= 0:
        raise MeasurementError("the oscillator gain must be positive")
    return gain ** 2 * density / (2 * frequencies ** 2)


def detector_density(rms, frequencies, response, carrier=CARRIER, band=BAND):
    """Flat timing density (s^2/Hz) at the detector whose output jitter over BAND is RMS.

    The output phase is 2 pi f0 times the timing noise shaped by H, so
    rj^2 = S_t integral |H|^2 df."""
    frequencies = _vector(frequencies, "the frequencies", positive=True)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequencies.shape:
        raise MeasurementError("the response does not match the frequencies")
    if rms < 0:
        raise MeasurementError("the jitter must not be negative")
    return rms ** 2 / integrate(frequencies, np.abs(response) ** 2, band)


# ==============================================================================
#  Oscillator
# ==============================================================================
def periodic(phases, values, grid):
    """VALUES at PHASES (cycles, any order) carried linearly onto GRID around the cycle."""
    phases = np.mod(_vector(phases, "the phases"), 1.0)
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != len(phases) or not np.all(np.isfinite(values)):
        raise MeasurementError("the values do not match the phases or are not finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[..., order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two samples sit at the same phase")
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    values = np.concatenate([values[..., -1:], values, values[..., :1]], axis=-1)
    grid = np.mod(np.asarray(grid, dtype=float), 1.0)
    flat = values.reshape(-1, values.shape[-1])
    return np.array([np.interp(grid, wrapped, row) for row in flat]).reshape(values.shape[:-1] + grid.shape)


def oscillator_noise(frequencies, carrier, sensitivity, white, flicker):
    """White and flicker parts of a free-running oscillator's L(f), and the constant c.

    sensitivity: h_k(x), nodes x phases (s/C), on a uniform grid over the cycle.
    white: S_k(x), nodes x phases (A^2/Hz).
    flicker: S_kd(x, f), nodes x devices x phases x frequencies (A^2/Hz)."""
    frequencies = _vector(frequencies, "the frequencies", positive=True)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if sensitivity.ndim != 2 or white.shape != sensitivity.shape:
        raise MeasurementError("the sensitivity and the white densities must both be nodes x phases")
    if flicker.ndim != 4 or flicker.shape[0] != sensitivity.shape[0] or flicker.shape[2] != sensitivity.shape[1] \
            or flicker.shape[3] != len(frequencies):
        raise MeasurementError("the flicker densities must be nodes x devices x phases x frequencies")
    for array, name in ((sensitivity, "sensitivity"), (white, "white density"), (flicker, "flicker density")):
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"the {name} holds a value that is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("a noise density is negative")
    if carrier <= 0:
        raise MeasurementError("the carrier must be positive")
    constant = float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)) / 2)
    white_ssb = carrier ** 2 * constant / frequencies ** 2
    converted = np.mean(sensitivity[:, None, :, None] * np.sqrt(flicker), axis=2)
    flicker_ssb = carrier ** 2 * np.sum(converted ** 2, axis=(0, 1)) / (2 * frequencies ** 2)
    return white_ssb, flicker_ssb, constant


# ==============================================================================
#  Charge kicks
# ==============================================================================
def kick_sensitivity(time, kicked, reference, kicks, charges, settle=0.5, guard=0.05):
    """Sensitivity h (s/C) and phase (cycles) of each kick from two runs of one oscillator.

    KICKED and REFERENCE are the same differential output with and without the
    kicks, on one time grid. The advance of the kicked run, read at every zero
    crossing, is averaged over one period that ends GUARD periods before each
    kick and before the next one (or the end), so that no crossing inside a
    window sees part of a kick and each window starts SETTLE periods or more
    after the kick before it. Phase zero is the kicked run's own rising crossing."""
    time = _vector(time, "the time")
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicks = np.atleast_1d(np.asarray(kicks, dtype=float))
    charges = np.atleast_1d(np.asarray(charges, dtype=float))
    if kicked.shape != time.shape or reference.shape != time.shape:
        raise MeasurementError("both runs must hold one value for each time point")
    if charges.shape != kicks.shape or len(kicks) == 0:
        raise MeasurementError("each kick needs one charge")
    if np.any(charges == 0) or not np.all(np.isfinite(charges)) or not np.all(np.isfinite(kicks)):
        raise MeasurementError("a kick's charge is zero or not finite")
    if np.any(np.diff(kicks) <= 0):
        raise MeasurementError("the kicks must come in time order")

    rising = crossings(time, reference, 0.0, "rise")
    if len(rising) < 3:
        raise MeasurementError("the reference run holds fewer than three rising crossings")
    period = float(np.mean(np.diff(rising)))
    advance_times, advances = [], []
    for edge in ("rise", "fall"):
        ours, theirs = crossings(time, kicked, 0.0, edge), crossings(time, reference, 0.0, edge)
        if len(ours) != len(theirs):
            raise MeasurementError(f"the runs hold {len(ours)} and {len(theirs)} {edge} crossings")
        if np.any(np.abs(ours - theirs) > period / 4):
            raise MeasurementError("the kicked run has moved by more than a quarter period")
        advance_times.append(theirs)
        advances.append(theirs - ours)
    order = np.argsort(np.concatenate(advance_times))
    advance_times = np.concatenate(advance_times)[order]
    advances = np.concatenate(advances)[order]

    spacing = (1 + settle + guard) * period
    if kicks[0] - spacing < advance_times[0] or np.any(np.diff(kicks) < spacing) or time[-1] - kicks[-1] < spacing:
        raise MeasurementError(f"the kicks must lie {1 + settle + guard:g} periods or more apart and from the ends"
                               " of the run")
    marks = np.append(kicks, time[-1])

    def mean_before(mark):
        end = mark - guard * period
        window = (advance_times > end - period) & (advance_times < end)
        if np.count_nonzero(window) < 2:
            raise MeasurementError(f"fewer than two crossings in the period before {mark:g} s")
        return float(np.mean(advances[window]))

    ahead = np.array([mean_before(mark) for mark in marks])
    shifts = np.diff(ahead)
    before = np.searchsorted(rising, kicks) - 1
    if np.any(before < 0):
        raise MeasurementError("a kick comes before the reference's first rising crossing")

    # The kicked run's own phase, which is ahead of the reference's by what the earlier kicks left
    phases = np.mod((kicks - rising[before] + ahead[:-1]) / period, 1.0)
    return {"phases": phases, "sensitivity": shifts / charges, "shifts": shifts, "period": period}

# ==============================================================================
#  measure.py
#  Edges, phase error, cycle counts and power from waveforms
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL, by linear interpolation between points."""
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, stop=None):
    """Mean frequency from the first to the last rising crossing between START and STOP."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising edges after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges, period):
    """FB edge minus the nearest REF edge, for every REF edge with an FB edge within half a period.

    Positive when FB lags. Returns (reference edge times, errors)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(reference_edges) == 0 or len(feedback_edges) == 0:
        raise MeasurementError("no edges to compare")
    if period <= 0:
        raise MeasurementError("the period must be positive")
    nearest = np.searchsorted(feedback_edges, reference_edges)
    times, errors = [], []
    for ref, index in zip(reference_edges, nearest):
        candidates = [feedback_edges[i] for i in (index - 1, index) if 0 <= i < len(feedback_edges)]
        best = min(candidates, key=lambda fb: abs(fb - ref))
        if abs(best - ref) < period / 2:
            times.append(ref)
            errors.append(best - ref)
    return np.array(times), np.array(errors)


def cycles_between(edges, marks):
    """Number of EDGES in each interval [marks[k], marks[k+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if len(marks) < 2:
        raise MeasurementError("at least two marks are needed to count cycles")
    if np.any(np.diff(marks) <= 0):
        raise MeasurementError("marks must rise strictly")
    counts = np.searchsorted(edges, marks[1:]) - np.searchsorted(edges, marks[:-1])
    return counts


def mean_power(time, current, supply, start=None, stop=None):
    """Mean power drawn from a supply of SUPPLY volts; CURRENT is positive into the circuit."""
    time, current = _checked(time, current)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.trapezoid(window_current, window_time)
    return supply * charge / (stop - start)


def bracket(knob_low, frequency_low, knob_high, frequency_high, target):
    """The knob value at which a straight line through two runs meets TARGET.

    Both runs must lie on opposite sides of the target, so that the answer is an
    interpolation and never a reach beyond the measured points."""
    values = (knob_low, frequency_low, knob_high, frequency_high, target)
    if not all(np.isfinite(v) for v in values):
        raise MeasurementError("a bracketing value is not finite")
    if frequency_low == frequency_high:
        raise MeasurementError("the two runs gave the same frequency")
    if (frequency_low - target) * (frequency_high - target) > 0:
        raise MeasurementError(
            f"the runs do not bracket the target: {frequency_low:.6g} and {frequency_high:.6g} against {target:.6g}")
    return knob_low + (target - frequency_low) * (knob_high - knob_low) / (frequency_high - frequency_low)


def fit_quadratic(knobs, values, centre, tolerance):
    """Least-squares f = c0 + c1 (x - centre) + c2 (x - centre)^2 through measured points.

    Returns (c0, c1, c2, worst misfit). At least four points at three or more
    distinct knob values are needed, so that the fit is over-determined; a misfit
    above TOLERANCE at any point fails, as the curve then does not describe them."""
    knobs = np.asarray(knobs, dtype=float)
    values = np.asarray(values, dtype=float)
    if knobs.ndim != 1 or knobs.shape != values.shape:
        raise MeasurementError("knobs and values must be one-dimensional and of equal length")
    if len(knobs) < 4 or len(np.unique(knobs)) < 3:
        raise MeasurementError(f"{len(knobs)} points at {len(np.unique(knobs))} knob values; a quadratic fit needs"
                               " four points at three values or more")
    if not (np.all(np.isfinite(knobs)) and np.all(np.isfinite(values)) and np.isfinite(centre)):
        raise MeasurementError("a point of the fit is not finite")
    offset = knobs - centre
    basis = np.column_stack([np.ones_like(offset), offset, offset ** 2])
    (c0, c1, c2), *_ = np.linalg.lstsq(basis, values, rcond=None)
    misfit = float(np.max(np.abs(basis @ np.array([c0, c1, c2]) - values)))
    if misfit > tolerance:
        raise MeasurementError(f"the quadratic misses a point by {misfit:.4g}, more than {tolerance:.4g}")
    return float(c0), float(c1), float(c2), misfit


def _edge_trace(times, errors, period, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasurementError(f"the {name} trace needs one error for each REF edge")
    if len(times) < 2:
        raise MeasurementError(f"the {name} trace holds {len(times)} REF edges, fewer than two")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError(f"the {name} trace holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"the REF edges of the {name} trace do not rise")
    cycles = (times - times[0]) / period
    index = np.round(cycles).astype(int)
    if np.any(np.abs(cycles - index) > 0.1) or np.any(np.diff(index) < 1):
        raise MeasurementError(f"the REF edges of the {name} trace are not on one {period:g} s period")
    return index, errors


def step_agreement(reference_times, reference_errors, model_times, model_errors, period, step, minimum=2):
    """Largest gap between two phase-error traces, as a share of the phase STEP that both were given.

    Each trace is FB minus REF at its REF edges, on its own time grid. The traces are
    aligned by REF edge, counted in whole periods from each trace's first edge, and
    compared at the edges that both hold, which must number at least MINIMUM.
    Returns the share, the reference time of the worst edge and the number compared."""
    if not period > 0:
        raise MeasurementError("the period must be positive")
    if not 0 < step < period:
        raise MeasurementError("the phase step must be positive and under one period")
    reference_index, reference_errors = _edge_trace(reference_times, reference_errors, period, "reference")
    model_index, model_errors = _edge_trace(model_times, model_errors, period, "model")
    common, in_reference, in_model = np.intersect1d(reference_index, model_index, return_indices=True)
    if len(common) < max(minimum, 2):
        raise MeasurementError(f"the traces share {len(common)} REF edges, fewer than {max(minimum, 2)}")
    gaps = np.abs(model_errors[in_model] - reference_errors[in_reference])
    worst = int(np.argmax(gaps))
    return {
        "share": float(gaps[worst] / step),
        "worst_time": float(np.asarray(reference_times, dtype=float)[in_reference[worst]]),
        "compared": len(common),
    }


def residual(errors, window=32):
    """Largest phase error in magnitude over the last WINDOW edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < window:
        raise MeasurementError(f"{errors.size} phase errors, fewer than the {window} of the window")
    if not np.all(np.isfinite(errors[-window:])):
        raise MeasurementError("a phase error in the window is not finite")
    return float(np.max(np.abs(errors[-window:])))


def worst_of(figures, low=-np.inf, high=np.inf):
    """(label, value) of the figure in FIGURES ({label: value}) nearest to or furthest past
    the limits LOW and HIGH, by its distance to the nearer one in the figure's own unit."""
    if not figures:
        raise MeasurementError("no figure to choose the worst of")
    if not low < high:
        raise MeasurementError("the lower limit must lie below the upper one")
    values = {label: float(value) for label, value in figures.items()}
    bad = [label for label, value in values.items() if not np.isfinite(value)]
    if bad:
        raise MeasurementError(f"figures that are not finite: {', '.join(bad)}")
    label = min(values, key=lambda name: min(values[name] - low, high - values[name]))
    return label, values[label]

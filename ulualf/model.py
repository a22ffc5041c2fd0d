# ==============================================================================
#  model.py
#  Lean behavioural loop: deck, runs and loop figures
# ==============================================================================

import dataclasses
import pathlib
import re

import numpy as np

from . import corners, measure, spice
from .corners import BUILD

REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
REF_EDGE = 30e-12
MAX_STEP = 50e-12
PAST_EDGE = 1e-12  # the oscillator puts a time point this long after each crossing
VOLTS_PER_CYCLE = 1e-3
SHARP = 4.0
CLIP = 0.08
LOCK_ERROR = 20e-12
SETTLED_CYCLES = 32
COSIM = BUILD / "rtl" / "ulualf_ctrl.vvp"

# XSPICE defaults every delay to 1 ns; every part below sets its own.
GATE_DELAY = 1e-12  # the XSPICE minimum
# A bridge acts on the first time point past a crossing. REF's bridge fires at the
# end of its edge, where the source puts a time point, 15 ps after the half-swing
# instant that phase error is read against. FB's OR gate carries the rest of that
# delay, so that REF and FB reach the detector alike.
REF_LEVEL = 0.999
FB_ALIGN = REF_EDGE / 2 + GATE_DELAY - PAST_EDGE - 4 * GATE_DELAY
BRIDGE_EDGE = 10e-12
STROBE_DELAY = 100e-12
COSIM_DELAY = 10e-12
SWITCH_SIEMENS = 0.1
LAG_FARAD = 1e-12
SENSE_FARAD = 250e-15
# The cmp block sees VCTRL through 40 kOhm and 250 fF (10 ns at tt), so each strobe
# reads VCTRL averaged over the pump's pulses, not its value at the REF edge.
SENSE_TAU = 10e-9

# Register map of ulualf_ctrl
CTRL, DIVIDER, BAND, CODE, STATUS = 0, 1, 2, 3, 4
ENABLE, START, AUTO_RELOCK, BAND_OVERRIDE, CODE_OVERRIDE = 1, 2, 4, 8, 16

# Logic outputs, dout[42:0] of the cosimulation wrapper, least significant first
OUTPUTS = (
    ["enable", "pump_en", "pre", "pre_follow", "pre_charge", "vpre_pa", "vpre_mid", "vpre_pb", "fast"]
    + [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(6)] + [f"m{k}" for k in range(4)]
    + ["locked", "cal_done", "cal_fail", "vctrl_edge"] + [f"rdata{k}" for k in range(16)]
)
BUS = ["rst_n", "bus_sel", "bus_write"] + [f"addr{k}" for k in range(4)] + [f"wdata{k}" for k in range(16)]
BRIDGED = ["pump_en", "pre_follow", "pre_charge", "vpre_pa", "vpre_mid", "vpre_pb", "fast"] \
    + [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(6)]
RECORDED = ["fb", "pump_en", "pre", "vpre_pa", "vpre_mid", "vpre_pb", "fast"] \
    + [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(6)] + [f"m{k}" for k in range(4)]
RECORDED_LOGIC = RECORDED + ["locked", "cal_done", "cal_fail", "vctrl_edge", "enable"] \
    + [f"rdata{k}" for k in range(16)]
HELD = BRIDGED + [f"m{k}" for k in range(4)] + ["pre", "pfd_clear"]
WAVES = ("phase", "freq", "vctrl", "vband")


class ModelError(RuntimeError):
    pass


# ==============================================================================
#  Oscillator surface
# ==============================================================================
def oscillator(fits, kvco_scale=1.0):
    """The fitted ring surface as per-band cubics in (VCTRL - centre), the gain scaled by KVCO_SCALE.

    Inside the VCTRL span of the ring points the frequency is the fit's own. Outside
    it, the deck carries each band on along its end slope, so that a clipped VCTRL
    never meets the bend of an extrapolated polynomial."""
    surface = fits["ring"]["surface"]
    levels = list(surface["vband_v"])
    if len(levels) != 16 or np.any(np.diff(levels) <= 0):
        raise ModelError("the ring surface needs 16 band levels that rise with the code")
    from .fits import SURFACE_KEYS

    columns = [surface.get(key) or [0.0] * 16 for key in SURFACE_KEYS]
    if any(len(column) != 16 for column in columns):
        raise ModelError("the ring surface does not hold 16 bands")
    bands = []
    for band in range(16):
        coefficients = [float(column[band]) for column in columns]
        coefficients[1:] = [c * kvco_scale for c in coefficients[1:]]
        bands.append({"vband": float(levels[band]), "coefficients": coefficients})
    every = [v for _, _, v, _ in fits["ring"]["points"]]
    if not every:
        raise ModelError("the ring fit holds no points")
    return {"centre": float(surface["vc0_v"]), "low": min(every), "high": max(every), "bands": bands}


def linear_oscillator(frequency, vstart, kvco, low=0.0, high=1.0):
    """One straight line for every band, through FREQUENCY at VSTART with slope KVCO."""
    line = {"vband": 0.0, "coefficients": [frequency, kvco, 0.0, 0.0]}
    return {"centre": vstart, "low": low, "high": high, "bands": [line]}


def band_weights(levels, vband):
    """Hat functions over the band levels, clamped at the two ends; they sum to one."""
    levels = np.asarray(levels, dtype=float)
    vband = np.atleast_1d(np.asarray(vband, dtype=float))
    if len(levels) == 1:
        return np.ones((1, len(vband)))
    weights = np.zeros((len(levels), len(vband)))
    for index in range(len(levels)):
        rise = np.ones_like(vband) if index == 0 else (vband - levels[index - 1]) / (levels[index] - levels[index - 1])
        fall = np.ones_like(vband) if index == len(levels) - 1 else \
            (levels[index + 1] - vband) / (levels[index + 1] - levels[index])
        weights[index] = np.clip(np.minimum(rise, fall), 0, 1)
    return weights


def frequency(surface, vctrl, vband):
    """The oscillator's frequency in Hz, exactly as the deck computes it."""
    vctrl = np.atleast_1d(np.asarray(vctrl, dtype=float))
    held = np.clip(vctrl, surface["low"], surface["high"])
    u, w = held - surface["centre"], vctrl - held
    weights = band_weights([band["vband"] for band in surface["bands"]], vband)
    total = np.zeros_like(vctrl)
    for weight, band in zip(weights, surface["bands"]):
        coefficients = band["coefficients"]
        value = sum(a * u ** k for k, a in enumerate(coefficients))
        gain = sum(k * a * u ** (k - 1) for k, a in enumerate(coefficients) if k)
        total += weight * (value + gain * w)
    return np.maximum(total, 0.2e9)


def slope(surface, vctrl, vband, delta=1e-4):
    return float((frequency(surface, vctrl + delta, vband)[0] - frequency(surface, vctrl - delta, vband)[0])
                 / (2 * delta))


def surface_lines(surface, law=""):
    """Deck lines of the frequency in GHz: each polynomial coefficient piecewise linear in VBAND.

    LAW, an expression of time, multiplies the frequency where a case drifts or steps the ring."""
    levels = [band["vband"] for band in surface["bands"]]
    lines = []
    degree = max(len(band["coefficients"]) for band in surface["bands"]) - 1
    for k in range(degree + 1):
        values = [(band["coefficients"] + [0.0] * degree)[k] / 1e9 for band in surface["bands"]]
        if len(levels) == 1:
            lines.append(f"Vcoef{k} coef{k} 0 {values[0]:.9g}")
            continue
        # Extra points beyond both ends hold the end values, so VBAND outside the DAC's range clamps.
        xs = [levels[0] - 1] + levels + [levels[-1] + 1]
        ys = [values[0]] + values + [values[-1]]
        lines += [
            f"Acoef{k} vband coef{k} coef{k}_table",
            f".model coef{k}_table pwl (x_array=[{' '.join(f'{x:.6f}' for x in xs)}]",
            f"+ y_array=[{' '.join(f'{y:.9g}' for y in ys)}] input_domain=1e-5 fraction=FALSE)",
        ]
    # Horner forms of the polynomial and of its slope, which carries a clipped VCTRL on
    value = f"V(coef{degree})"
    for k in range(degree - 1, -1, -1):
        value = f"V(coef{k}) + V(u) * ({value})"
    gain = f"{degree} * V(coef{degree})"
    for k in range(degree - 1, 0, -1):
        gain = f"{k} * V(coef{k}) + V(u) * ({gain})"
    lines += [
        f"Bheld u 0 V = min(max(V(vctrl), {surface['low']:.6f}), {surface['high']:.6f}) - {surface['centre']:.6f}",
        f"Bfreq freq 0 V = {f'({law}) * ' if law else ''}max({value}",
        f"+ + (V(vctrl) - {surface['centre']:.6f} - V(u)) * ({gain}), 0.2)",
    ]
    return lines


# ==============================================================================
#  Pump and filter from the fits
# ==============================================================================
def pump_lines(fits):
    """(slope, offset) of the UP and DN currents against the code."""
    cp = fits["cp"]
    if "up_a_per_code" in cp:
        return (cp["up_a_per_code"], cp["up_offset_a"]), (cp["dn_a_per_code"], cp["dn_offset_a"])
    line = (float(cp["icp_a_per_code"]), float(cp["icp_offset_a"]))
    return line, line


def pump_current(fits, code):
    (su, ou), (sd, od) = pump_lines(fits)
    return 0.5 * ((su * code + ou) + (sd * code + od))


def filter_impedance(alf, frequencies):
    """VCTRL per ampere sunk from VCP, with the fitted two-pole op-amp."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    first = 2 * np.pi * alf["gbw_hz"] / alf["a0"]
    gain = alf["a0"] / ((1 + s / first) * (1 + s / (2 * np.pi * alf["p2_hz"])))
    feedback = 1 / (alf["r1"] + 1 / (s * alf["c1"]))

    # Per volt of VCTRL: the summing node, VCP, then the current sunk at VCP
    vsum = -1 / gain
    vcp = vsum - alf["rp"] * feedback * (1 - vsum)
    sunk = -s * alf["cp"] * vcp + feedback * (1 - vsum)
    return 1 / sunk


# ==============================================================================
#  Closed-loop response
# ==============================================================================
def bandwidth_and_peaking(frequencies, response):
    """-3 dB frequency and peak in dB of RESPONSE normalised to its first (low-frequency) value."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.abs(np.asarray(response))
    if frequencies.ndim != 1 or frequencies.shape != response.shape or len(frequencies) < 3:
        raise measure.MeasurementError("frequencies and response must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise measure.MeasurementError("the response holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or response[0] <= 0:
        raise measure.MeasurementError("frequencies must rise and the response must start above zero")
    gain_db = 20 * np.log10(response / response[0])
    below = np.nonzero(gain_db < -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasurementError("the response does not fall through -3 dB inside the frequency range")
    k = below[0]
    x0, x1 = np.log10(frequencies[k - 1]), np.log10(frequencies[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    bandwidth = 10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))
    return float(bandwidth), float(max(np.max(gain_db), 0.0))


def loop_response(fits, surface, band, code, vlock, n, points=1500, kvco_scale=1.0):
    """Linearised continuous-time loop at one band, code and lock voltage, with KVCO scaled by KVCO_SCALE."""
    if not kvco_scale > 0:
        raise measure.MeasurementError(f"the scale of KVCO must be positive, not {kvco_scale!r}")
    vband = fits["band_dac"]["vband_v"][band]
    kvco = kvco_scale * slope(surface, vlock, vband)
    icp = pump_current(fits, code)
    frequencies = np.logspace(4, 9.3, points)
    s = 2j * np.pi * frequencies
    open_loop = icp / (2 * np.pi) * filter_impedance(fits["alf"], frequencies) * 2 * np.pi * kvco / s / n
    closed = n * open_loop / (1 + open_loop)
    bandwidth, peaking = bandwidth_and_peaking(frequencies, closed)
    return {"bandwidth": bandwidth, "peaking": peaking, "kvco": kvco, "icp": icp, "vband": vband}


# ==============================================================================
#  Phase error
# ==============================================================================
def alignment(fb_edges, time, cycles, n):
    """The oscillator's whole cycle, modulo N, at which FB rises (from FB's own edges)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2:
        raise measure.MeasurementError(f"{len(fb_edges)} FB edges, too few to find the divider's alignment")
    counts = np.rint(np.interp(fb_edges, time, cycles)).astype(np.int64) % n
    values, tally = np.unique(counts, return_counts=True)
    best = values[np.argmax(tally)]
    if np.max(tally) < 0.9 * len(counts):
        raise measure.MeasurementError(f"FB rises at {len(values)} different cycles modulo {n}")
    return int(best)


def phase_errors(time, cycles, hertz, reference_edges, n, phi0):
    """FB minus REF in seconds at each REF edge, from the oscillator's phase in cycles."""
    time, cycles = measure._checked(time, cycles)
    hertz = np.asarray(hertz, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if hertz.shape != time.shape:
        raise measure.MeasurementError("the frequency trace does not match the phase trace")
    if len(reference_edges) == 0:
        raise measure.MeasurementError("no REF edge inside the run")
    if reference_edges[0] < time[0] or reference_edges[-1] > time[-1]:
        raise measure.MeasurementError("a REF edge lies outside the run")
    phase = np.interp(reference_edges, time, cycles)
    rate = np.interp(reference_edges, time, hertz)
    if np.any(rate <= 0):
        raise measure.MeasurementError("the oscillator's frequency is not positive at a REF edge")
    target = phi0 + n * np.rint((phase - phi0) / n)
    return (target - phase) / rate


def settling_time(times, errors, limit=LOCK_ERROR, tail=SETTLED_CYCLES):
    """Time after which |error| stays under LIMIT to the end, which must hold TAIL samples or more."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) == 0:
        raise measure.MeasurementError("times and errors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise measure.MeasurementError("a phase error is not finite")
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(times) - first < tail:
        raise measure.MeasurementError(
            f"the phase error stays under {limit * 1e12:.0f} ps for only {len(times) - first} REF edges at the end")
    return float(times[first])


# ==============================================================================
#  Raw files and events
# ==============================================================================
def read_raw(path):
    """Binary ngspice raw file of one real transient: {name: array}, time first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationFailed(f"{path} was not written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationFailed(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip()
              for line in header if ":" in line}
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise spice.SimulationFailed(f"{path}: no variable or point count") from exc
    if "complex" in fields.get("flags", ""):
        raise spice.SimulationFailed(f"{path} holds complex data")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None:
        raise spice.SimulationFailed(f"{path} lists no variables")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if len(data) < count * points:
        raise spice.SimulationFailed(f"{path} holds {len(data)} values, short of {count} x {points}")
    data = data[:count * points].reshape(points, count)
    found = {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, index] for index, name in enumerate(names)}
    return found


def read_events(path, names):
    """Table written by eprint: {name: (times, values)} with only the changes of each node."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationFailed(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if parts and re.fullmatch(r"[-+0-9.eE]+", parts[0]) and len(parts) == len(names) + 1:
            rows.append(parts)
    if not rows:
        raise spice.SimulationFailed(f"{path} holds no events")
    times = np.array([float(row[0]) for row in rows])
    events = {}
    for index, name in enumerate(names):
        values = [row[index + 1] for row in rows]
        if any(v[0] not in "01" for v in values[1:]):
            raise spice.SimulationFailed(f"{path}: {name} is unknown after time zero")
        level = np.array([1 if v[0] == "1" else 0 for v in values])
        change = np.concatenate([[True], level[1:] != level[:-1]])
        events[name] = (times[change], level[change])
    return events


def level_at(events, name, when):
    times, levels = events[name]
    index = np.searchsorted(times, when, side="right") - 1
    return int(levels[max(index, 0)])


def word_at(events, prefix, width, when):
    return sum(level_at(events, f"{prefix}{k}", when) << k for k in range(width))


def rising(events, name):
    times, levels = events[name]
    return times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]


# ==============================================================================
#  Deck
# ==============================================================================
@dataclasses.dataclass
class Case:
    """One run of the lean loop."""

    n: int = 16
    logic: bool = True  # the logic through d_cosim; False holds band and code
    band: int | None = None  # an override with the logic, the held value without it
    code: int | None = None
    offset_hi: float = 0.0  # V added to VHI at the HI comparator
    offset_lo: float = 0.0  # V added to VLO at the LO comparator
    kvco_scale: float = 1.0
    stop: float = 5.2e-6
    vstart: float | None = None  # VCTRL at time zero; VMID when None
    pump_on: float | None = None  # held runs only
    first_reference: float = 1.6e-9  # first REF edge, at half its swing
    advance_from: int | None = None  # REF edge from which REF comes ADVANCE early
    advance: float = 0.0
    start_phase: float = 0.25
    surface: dict | None = None  # replaces the fitted oscillator
    writes: list = dataclasses.field(default_factory=list)  # (cycle, address, data) after the standard ones
    reads: list = dataclasses.field(default_factory=list)  # (cycle, address) the bus shows from that REF edge
    law: str = ""  # factor on the oscillator's frequency, an expression of time
    skew: float = 0.0  # CLK_REF at the logic later than REF at the detector, s
    cosim: pathlib.Path | None = None  # the logic's compiled image; build/rtl's when None
    sense_tau: float = SENSE_TAU  # s, RC from VCTRL to both comparators, at tt; none at 0
    vref_on_enable: dict | None = None  # held runs: VREF's move after pump_on, from the cp enable fit
    max_step: float = MAX_STEP
    name: str = "model"

    @property
    def ratio(self):
        if self.n % 2 or not 4 <= self.n // 2 <= 8:
            raise ModelError(f"N = {self.n} is not 2 M with M from 4 to 8")
        return self.n // 2


# rst_n rises before REF edge 3. The logic's reset synchronizer holds the registers
# for two more edges, so the first write comes three edges later.
RESET_CYCLES = 2
FIRST_WRITE = 6


def reference_edges(case, stop=None):
    stop = case.stop if stop is None else stop
    count = int(np.floor((stop - case.first_reference) / REFERENCE_PERIOD)) + 1
    edges = case.first_reference + REFERENCE_PERIOD * np.arange(count)
    if case.advance_from is not None:
        edges[case.advance_from:] -= case.advance
    return edges


def reference_lines(case, vdd):
    """REF as a pulse train, or as a PWL of the same edges when it steps."""
    if case.advance_from is None:
        first = case.first_reference - REF_EDGE / 2
        return [f"Vref_clock ref 0 PULSE(0 {{vdd}} {first:.6e} {REF_EDGE:g} {REF_EDGE:g}"
                f" {REFERENCE_PERIOD / 2 - REF_EDGE:.6e} {REFERENCE_PERIOD:.6e})"]
    if not 0 < case.advance < REFERENCE_PERIOD / 4 or case.advance_from < 1:
        raise ModelError("a REF step must follow a whole edge and be under a quarter period")
    points = [(0.0, 0.0)]
    for edge in reference_edges(case):
        points += [(edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, vdd),
                   (edge + REFERENCE_PERIOD / 2 - REF_EDGE / 2, vdd), (edge + REFERENCE_PERIOD / 2 + REF_EDGE / 2, 0.0)]
    rows = [f"+ {time:.6e} {level:.6g}" for time, level in points]
    return ["Vref_clock ref 0 PWL(", *rows, "+ )"]


def register_writes(case):
    """(REF edge, address, data) of every write; CTRL with ENABLE and START comes last but the case's own."""
    writes = [(DIVIDER, case.ratio)]
    control = ENABLE | START
    if case.band is not None:
        writes.append((BAND, case.band << 4))
        control |= BAND_OVERRIDE
    if case.code is not None:
        writes.append((CODE, case.code << 8))
        control |= CODE_OVERRIDE
    writes.append((CTRL, control))
    found = [(FIRST_WRITE + index, address, data) for index, (address, data) in enumerate(writes)]
    later = sorted(case.writes)
    if later and later[0][0] <= found[-1][0]:
        raise ModelError(f"a write at REF edge {later[0][0]} comes before the sequence is started")
    return found + later


def final_ratio(case):
    """M at the end of a run: that of the last accepted DIVIDER write."""
    accepted = [data & 15 for _, address, data in register_writes(case) if address == DIVIDER and 4 <= data & 15 <= 8]
    return accepted[-1]


def start_edge(case):
    """Index of the REF edge that samples CTRL.START."""
    return [edge for edge, address, _ in register_writes(case) if address == CTRL][0]


def bus_vectors(case):
    """d_source rows for rst_n and the register bus, each set half a period before the edge that samples it."""
    writes = {edge: (address, data) for edge, address, data in register_writes(case)}
    reads = sorted(case.reads)
    edges = reference_edges(case)
    last = max([*writes, *(edge for edge, _ in reads)])
    if last + 1 >= len(edges):
        raise ModelError("the run stops before the last register access")

    def bits(edge):
        shown = [address for start, address in reads if start <= edge]
        address, data = writes.get(edge, (shown[-1] if shown else STATUS, 0))
        select = int(edge in writes)
        values = [int(edge > RESET_CYCLES), select, select] + [(address >> k) & 1 for k in range(4)] \
            + [(data >> k) & 1 for k in range(16)]
        return " ".join(f"{b}s" for b in reversed(values))

    rows = [f"{0.0:.6e} {bits(0)}"]
    for edge in range(1, last + 2):
        if bits(edge) != bits(edge - 1):
            rows.append(f"{edges[edge] - REFERENCE_PERIOD / 2:.6e} {bits(edge)}")
    return "\n".join(rows) + "\n"


def held_vectors(case):
    """d_source rows standing in for the logic: band, code and M held, pump enabled at pump_on."""
    if case.band is None or case.code is None or case.pump_on is None:
        raise ModelError("a run without the logic needs its band, code and pump_on")
    clear_until = case.first_reference - REFERENCE_PERIOD / 2
    if clear_until <= 0 or case.pump_on <= case.first_reference:
        raise ModelError("the first REF edge must come after half a period and before pump_on")
    values = {name: 0 for name in HELD}
    values.update({f"band{k}": (case.band >> k) & 1 for k in range(4)})
    values.update({f"code{k}": (case.code >> k) & 1 for k in range(6)})
    values.update({f"m{k}": (case.ratio >> k) & 1 for k in range(4)})
    values["vpre_mid"] = 1
    values["pfd_clear"] = 1

    def row(time):
        return f"{time:.6e} " + " ".join(f"{values[name]}s" for name in HELD)

    rows = [row(0.0)]
    values["pfd_clear"] = 0
    rows.append(row(clear_until))
    values["pump_en"] = 1
    rows.append(row(case.pump_on))
    return "\n".join(rows) + "\n"


def recorded(case):
    return RECORDED_LOGIC if case.logic else RECORDED


def vref_lines(vref, case):
    """VREF, held, or moved after pump_on as the cp's own enable transient moves it."""
    if case.vref_on_enable is None:
        return [f"Vvref vref 0 {vref:.6f}"]
    if case.logic or case.pump_on is None:
        raise ModelError("VREF follows the pump's enable only in a held run with pump_on")
    after = np.asarray(case.vref_on_enable["after_s"], dtype=float)
    moves = np.asarray(case.vref_on_enable["vref_step_v"], dtype=float)
    if after.ndim != 1 or after.shape != moves.shape or len(after) < 2 or after[0] != 0 or np.any(np.diff(after) <= 0):
        raise ModelError("the enable transient needs rising times from pump_on on, each with its move")
    points = [(0.0, vref)] + [(case.pump_on + t, vref + v) for t, v in zip(after, moves)]
    pairs = [f"{t:.6e} {v:.7f}" for t, v in points]
    return ["Vvref vref 0 PWL("] + [f"+ {' '.join(pairs[k:k + 6])}" for k in range(0, len(pairs), 6)] + ["+ )"]


def start_state(fits, vstart):
    """Node voltages of a settled filter holding VCTRL at VSTART with the pump off."""
    alf = fits["alf"]
    vsum = alf["vref_v"] - vstart / alf["a0"]
    return {"vctrl": vstart, "rc1": vstart, "sum": vsum, "vcp": vsum}


def deck(fits, case, folder):
    """The lean loop's deck text. The d_source files are written into FOLDER."""
    folder = pathlib.Path(folder)
    vdd = float(fits["vdd"])
    alf, bias, dac = fits["alf"], fits["bias"], fits["band_dac"]
    scales = corners.corner(fits["corner"])
    surface = case.surface or oscillator(fits, case.kvco_scale)
    (up_slope, up_offset), (down_slope, down_offset) = pump_lines(fits)
    vstart = bias["vmid"] if case.vstart is None else case.vstart
    if case.first_reference - REF_EDGE / 2 < 0:
        raise ModelError("the first REF edge starts before time zero")
    if case.ratio not in range(4, 9):
        raise ModelError(f"M = {case.ratio} has no counter in the divider")
    levels = dac["vband_v"]
    code_sum = " + ".join(f"{1 << k} * V(a_code{k})" for k in range(6))
    sensed = "sense" if case.sense_tau else "vctrl"
    clock = {"detector": "ref_d", "logic": "ref_d"}
    skew_lines = []
    if case.skew:
        late = "logic" if case.skew > 0 else "detector"
        clock[late] = f"ref_{late}"
        skew_lines = [
            f"Askew ref_d ref_{late} skew",
            f".model skew d_buffer (rise_delay={abs(case.skew):g} fall_delay={abs(case.skew):g} input_load=0)",
        ]
    band_sum = " + ".join(f"{1 << k} * V(a_band{k})" for k in range(4))

    lines = [
        "ulualf lean behavioural loop",
        f".param vdd={vdd:g} rscale={scales['rscale']:g} cscale={scales['cscale']:g}",
        ".options method=trap",
        "",
        "* ---- reference -----------------------------------------------------------------",
        *reference_lines(case, vdd),
        "Aref [ref] [ref_d] ref_in",
        f".model ref_in adc_bridge (in_low={REF_LEVEL * vdd:.6g} in_high={REF_LEVEL * vdd:.6g}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
        f".model logic_in adc_bridge (in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
        *skew_lines,
        "",
        "* ---- oscillator ----------------------------------------------------------------",
        *surface_lines(surface, case.law),
        "Nvco freq phase out vco",
        f".model vco ulualf_model_vco volts_per_cycle={VOLTS_PER_CYCLE:g} start={case.start_phase:g}"
        f" sharp={SHARP:g} high={vdd:g} past={PAST_EDGE:g}",
        "Avco [out] [out_d] logic_in",
        f"Cin vctrl 0 {{{fits['ring']['cin_f'] / scales['cscale']:.6g} * cscale}}",
        "",
        "* ---- divider: 2, then M from M[3:0] ---------------------------------------------",
        "Atwo out_d clk_div2 half",
        f".model half d_fdiv (div_factor=2 high_cycles=1 i_count=0 rise_delay={GATE_DELAY:g}"
        f" fall_delay={GATE_DELAY:g})",
    ]
    for ratio in range(4, 9):
        pattern = [(ratio >> k) & 1 for k in range(3, -1, -1)]
        inputs = " ".join(("" if bit else "~") + f"m{k}" for bit, k in zip(pattern, range(3, -1, -1)))
        lines += [
            f"Acount{ratio} clk_div2 count{ratio} by{ratio}",
            f".model by{ratio} d_fdiv (div_factor={ratio} high_cycles={ratio // 2} i_count=0"
            f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
            f"Apick{ratio} [{inputs}] pick{ratio} and4",
            f"Agate{ratio} [pick{ratio} count{ratio}] fb{ratio} and2",
        ]
    lines += [
        f".model and4 d_and (rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} input_load=0)",
        f".model and2 d_and (rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} input_load=0)",
        "Afb [fb4 fb5 fb6 fb7 fb8] fb or5",
        f".model or5 d_or (rise_delay={FB_ALIGN:g} fall_delay={FB_ALIGN:g} input_load=0)",
        "",
        "* ---- detector ------------------------------------------------------------------",
        "Aone one high",
        ".model high d_pullup (load=0)",
        f"Aup one {clock['detector']} NULL pfd_reset up NULL flop",
        "Adn one fb NULL pfd_reset dn NULL flop",
        f".model flop d_dff (clk_delay={GATE_DELAY:g} set_delay={GATE_DELAY:g} reset_delay={GATE_DELAY:g}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)",
        "Aboth [up dn] both reset_and",
        f".model reset_and d_and (rise_delay={fits['pfd']['reset_delay_s']:.6g} fall_delay={GATE_DELAY:g}"
        " input_load=0)",
        "Aclear [both pfd_clear] pfd_reset or2",
        f".model or2 d_or (rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} input_load=0)",
        "Aswitches [up dn] [a_up a_dn] level",
        f".model level dac_bridge (out_low=0 out_high=1 out_undef=0 input_load=0 t_rise={BRIDGE_EDGE:g}"
        f" t_fall={BRIDGE_EDGE:g})",
        "",
        "* ---- pump ----------------------------------------------------------------------",
        f"Bsink vcp 0 I = V(a_pump_en) * (V(a_up) * ({up_slope:.6g} * ({code_sum}) + {up_offset:.6g})",
        f"+ - V(a_dn) * ({down_slope:.6g} * ({code_sum}) + {down_offset:.6g}))",
        "",
        "* ---- filter --------------------------------------------------------------------",
        *vref_lines(alf["vref_v"], case),
        f"Rp vcp sum {{{alf['rp'] / scales['rscale']:.6g} * rscale}}",
        f"Cp vcp 0 {{{alf['cp'] / scales['cscale']:.6g} * cscale}}",
        f"R1 vctrl rc1 {{{alf['r1'] / scales['rscale']:.6g} * rscale}}",
        f"C1 rc1 sum {{{alf['c1'] / scales['cscale']:.6g} * cscale}}",
        "Nop vref sum amp_out opamp",
        f".model opamp ulualf_model_opamp a0={alf['a0']:.6g} gbw={alf['gbw_hz']:.6g} p2={alf['p2_hz']:.6g}"
        f" low={CLIP:g} high={vdd - CLIP:.6g}",
        f"Bdrive amp_out vctrl I = {SWITCH_SIEMENS:g} * (1 - V(a_pre_follow)) * V(amp_out, vctrl)",
        f"Bfollow amp_out sum I = {SWITCH_SIEMENS:g} * V(a_pre_follow) * V(amp_out, sum)",
        "Bcharge 0 rc1 I = V(a_pre_charge) * (" + " + ".join(
            f"V(a_vpre_{tap}) * ({bias[voltage]:.6f} - V(rc1)) / {bias.get(f'{voltage}_ohm', bias['preset_ohm']):.6g}"
            for tap, voltage in (("pa", "vpa"), ("mid", "vmid"), ("pb", "vpb"))) + ")",
        "",
        "* ---- band DAC ------------------------------------------------------------------",
        f"Bband band_code 0 V = {band_sum}",
        "Atarget band_code band_target levels",
        f".model levels pwl (x_array=[{' '.join(str(k) for k in range(16))}]",
        f"+ y_array=[{' '.join(f'{level:.6f}' for level in levels)}] input_domain=1e-3 fraction=FALSE)",
        f"Clag vband 0 {{{LAG_FARAD:g} * cscale}}",
        f"Blag 0 vband I = {LAG_FARAD * scales['cscale']:.6g} * V(band_target, vband)"
        f" * (V(a_fast) / {dac['tau_fast_s']:.6g} + (1 - V(a_fast)) / {dac['tau_slow_s']:.6g})",
        "",
        "* ---- window comparators ----------------------------------------------------------",
        f"Vhi vhi 0 {bias['vhi']:.6f}",
        f"Vlo vlo 0 {bias['vlo']:.6f}",
        *([f"Rsense vctrl sense {{{case.sense_tau / SENSE_FARAD:.6g} * rscale}}",
           f"Csense sense 0 {{{SENSE_FARAD:g} * cscale}}"] if case.sense_tau else []),
        f"Aabove [%vd({sensed} vhi)] [above] above_hi",
        f".model above_hi adc_bridge (in_low={case.offset_hi:.6g} in_high={case.offset_hi:.6g}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
        f"Abelow [%vd(vlo {sensed})] [below] below_lo",
        f".model below_lo adc_bridge (in_low={-case.offset_lo:.6g} in_high={-case.offset_lo:.6g}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
        "Astrobe_hi above ref_d NULL NULL cmp_hi NULL strobe",
        "Astrobe_lo below ref_d NULL NULL cmp_lo NULL strobe",
        f".model strobe d_dff (clk_delay={STROBE_DELAY:g} set_delay={GATE_DELAY:g} reset_delay={GATE_DELAY:g}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0)",
        "",
    ]

    # ---- logic or held controls ----
    if case.logic:
        image = pathlib.Path(case.cosim or COSIM)
        if not image.is_file():
            raise FileNotFoundError(f"{image} is missing: run 'make cosim' first")
        (folder / "bus.txt").write_text(bus_vectors(case))
        inputs = ["clk_ref", "rst_n", "fb", "clk_div2", "cmp_hi", "cmp_lo", "bus_sel", "bus_write"] \
            + [f"addr{k}" for k in range(4)] + [f"wdata{k}" for k in range(16)]
        wiring = {"clk_ref": clock["logic"]}
        lines += [
            "* ---- logic -------------------------------------------------------------------",
            "Abus [" + " ".join(reversed(BUS)) + "] bus",
            ".model bus d_source (input_file=\"bus.txt\")",
            "Actrl [" + " ".join(wiring.get(name, name) for name in reversed(inputs)) + "]",
            "+ [" + " ".join(reversed(OUTPUTS)) + "] ctrl",
            f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={COSIM_DELAY:g}",
            "Anoclear pfd_clear low",
            ".model low d_pulldown (load=0)",
        ]
    else:
        (folder / "held.txt").write_text(held_vectors(case))
        lines += [
            "* ---- held controls -------------------------------------------------------------",
            "Aheld [" + " ".join(HELD) + "] held",
            ".model held d_source (input_file=\"held.txt\")",
        ]
    lines += [
        "Acontrols [" + " ".join(BRIDGED) + "]",
        "+ [" + " ".join(f"a_{name}" for name in BRIDGED) + "] level",
        "",
    ]

    state = start_state(fits, vstart)
    lines += [
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in state.items()),
        ".control",
        "set filetype=binary",
        "save " + " ".join(WAVES),
        f"tran {REFERENCE_PERIOD / 16:.6e} {case.stop:.6e} 0 {case.max_step:g}",
        "write waves.raw " + " ".join(WAVES),
        f"eprint {' '.join(recorded(case))} > events.txt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(fits, case, folder):
    """Run one case in FOLDER; return the waves, events, REF edges, errors and CPU."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(fits, case, folder)
    _, _, cpu = spice.run(text, folder, name=case.name)
    waves = read_raw(folder / "waves.raw")
    missing = [name for name in ("time", *WAVES) if name not in waves]
    if missing:
        raise spice.SimulationFailed(f"{folder / 'waves.raw'} holds no {missing[0]}")
    time = waves["time"]
    spice.require_stop(time, case.stop, folder)
    events = read_events(folder / "events.txt", recorded(case))
    ratio = word_at(events, "m", 4, time[-1])
    expected = final_ratio(case) if case.logic else case.ratio
    if ratio != expected:
        raise ModelError(f"the divider ends at M = {ratio}, not the {expected} of the case")
    cycles = waves["phase"] / VOLTS_PER_CYCLE
    hertz = waves["freq"] * 1e9
    divider_set = 0.0
    for k in range(4):
        changes = events[f"m{k}"][0]
        if len(changes) > 1:
            divider_set = max(divider_set, changes[-1])
    fb_edges = rising(events, "fb")
    fb_edges = fb_edges[fb_edges > divider_set + REFERENCE_PERIOD]
    phi0 = alignment(fb_edges, time, cycles, 2 * ratio)
    edges = reference_edges(case, time[-1])
    errors = phase_errors(time, cycles, hertz, edges, 2 * ratio, phi0)
    return {"time": time, "waves": waves, "cycles": cycles, "events": events, "edges": edges,
            "errors": errors, "phi0": phi0, "cpu": cpu, "points": len(time), "folder": folder}


# ==============================================================================
#  Cold start
# ==============================================================================
def sequence(result):
    """Every preset of a run with the logic: its span, voltage, band and what follows it."""
    events = result["events"]
    end_of_run = float(result["time"][-1])
    times, levels = events["pre"]
    begins = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]
    ends = times[1:][(levels[1:] == 0) & (levels[:-1] == 1)]
    steps = []
    for index, begin in enumerate(begins):
        later = ends[ends > begin]
        end = float(later[0]) if len(later) else end_of_run
        until = float(begins[index + 1]) if index + 1 < len(begins) else end_of_run
        choice = "vpa" if level_at(events, "vpre_pa", begin) else "vpb" if level_at(events, "vpre_pb", begin) else "vmid"
        pumped = level_at(events, "pump_en", (end + until) / 2) if until > end else 0
        steps.append({"begin": float(begin), "end": end, "next": until, "preset": choice,
                      "band": word_at(events, "band", 4, end), "pump": pumped})
    return steps


def step_times(steps, start, settled):
    """The sequence of a cold start: search steps with their bands, the counts, and the lock step.

    Every preset is followed by the pump (a search step or the lock step) or by a
    count with the pump off. The last pumped step is the lock step. Times are in
    seconds from START, each step from its preset to the next one."""
    if not steps:
        raise measure.MeasurementError("the run holds no preset")
    if not steps[-1]["pump"]:
        raise measure.MeasurementError("the run ends in a count, not with the loop closed")
    search = [step for step in steps[:-1] if step["pump"]]
    counts = [step for step in steps if not step["pump"]]
    if any(step["begin"] > count["begin"] for step in search for count in counts):
        raise measure.MeasurementError("a search step follows a count")
    times = {
        "reset": steps[0]["begin"] - start,
        "search_steps": len(search),
        "search_bands": [step["band"] for step in search],
        "search": (search[-1]["next"] - search[0]["begin"]) if search else 0.0,
        "counts": {step["preset"]: step["next"] - step["begin"] for step in counts},
        "count": (counts[-1]["next"] - counts[0]["begin"]) if counts else 0.0,
        "lock_preset": steps[-1]["preset"],
        "lock": settled - steps[-1]["begin"],
    }
    return times


def cold_start(fits, case, folder):
    result = run(fits, case, folder)
    np.savetxt(result["folder"] / "phase_error.txt", np.column_stack([result["edges"], result["errors"]]),
               header="REF edge (s), FB minus REF (s)")
    start = reference_edges(case)[start_edge(case)]
    after = result["edges"] > start
    settled = settling_time(result["edges"][after], result["errors"][after])
    end = result["time"][-1]
    events = result["events"]
    window = result["time"] > end - 20 * REFERENCE_PERIOD
    vlock = float(np.mean(result["waves"]["vctrl"][window]))
    result.update(
        start=float(start), settled=settled, cold_start=settled - start,
        band=word_at(events, "band", 4, end), code=word_at(events, "code", 6, end), vlock=vlock,
        steps=sequence(result), cal_done=level_at(events, "cal_done", end),
        cal_fail=level_at(events, "cal_fail", end), locked=level_at(events, "locked", end),
    )
    result["times"] = step_times(result["steps"], result["start"], settled)
    return result


# ==============================================================================
#  Entry points shared with the loop bench
# ==============================================================================
def fit_corner(setup, surface=True, enable=False):
    """The block fits at the corner of a loop Setup (header, cells, folder, vdd, corner)."""
    from . import corners, fits as block_fits

    point = corners.corner(setup.corner)
    folder = pathlib.Path(setup.folder) / "fits"
    return block_fits.fit_corner(setup.header, setup.cells, folder, setup.vdd, point["rscale"], point["cscale"],
                                 setup.corner, surface=surface, enable=enable)


def lock_point(surface, vband, target_hz, points=400):
    """The VCTRL at which SURFACE gives TARGET_HZ at VBAND, inside the span of the fit's own points.

    The frequency must cross the target once on the way up, so that the loop has one
    lock point there. The crossing is found on a grid and refined by bisection."""
    low, high = float(surface["low"]), float(surface["high"])
    if not (np.isfinite(low) and np.isfinite(high) and low < high) or not target_hz > 0:
        raise ModelError("the surface needs a VCTRL span that rises, and the target a positive frequency")
    grid = np.linspace(low, high, points)
    above = frequency(surface, grid, vband) - target_hz
    if not np.all(np.isfinite(above)):
        raise ModelError("the surface gives a frequency that is not finite")
    rising = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    falling = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    if len(rising) != 1 or len(falling):
        raise ModelError(f"the surface meets {target_hz / 1e9:.4f} GHz {len(rising)} times on the way up and"
                         f" {len(falling)} on the way down between {low:.3f} and {high:.3f} V, not once going up")
    below, over = grid[rising[0]], grid[rising[0] + 1]
    for _ in range(60):
        middle = 0.5 * (below + over)
        if frequency(surface, middle, vband)[0] < target_hz:
            below = middle
        else:
            over = middle
    return float(0.5 * (below + over))


def step_response(fits, surface, folder, band, code, ratio, phase_step, stop, pump_on,
                  fb_delay=REFERENCE_PERIOD / 2, lock_cycles=0, start_offset=0.0):
    """The lean loop from its own lock point at BAND and CODE, REF ahead of FB by PHASE_STEP.

    The oscillator is SURFACE. The loop starts settled at the VCTRL where SURFACE meets
    N x 312.5 MHz at the band's VBAND, or START_OFFSET above it. Where the fits hold
    the cp's enable transient, VREF follows it from pump_on.
    The run is shifted in time so that its FB edge FB_DELAY after pump_on falls where the
    caller's does. With LOCK_CYCLES, REF stays on FB for that many edges from there
    and steps ahead afterwards. Without, it is ahead from the start. The first REF
    edge of the step is returned as step_time, with the lock point and the surface's
    KVCO there."""
    n = 2 * ratio
    rate = n * REFERENCE_HZ
    start_phase = 0.25
    if not 0 <= phase_step < REFERENCE_PERIOD / 2:
        raise ModelError("the phase step must lie between zero and half a reference period")
    if lock_cycles < 0 or not 0 < fb_delay < REFERENCE_PERIOD:
        raise ModelError("the FB delay must lie within one period and the cycles in lock must not be negative")
    levels = fits["band_dac"]["vband_v"]
    if not 0 <= band < len(levels):
        raise ModelError(f"band {band} is not one of the {len(levels)} bands of the DAC fit")
    vband = float(levels[band])
    vlock = lock_point(surface, vband, rate)

    # FB rises at the whole cycles 1 + N j of a phase that starts at START_PHASE.
    fb_first = (1 - start_phase) / rate
    own_pump_on = fb_first + 3 * REFERENCE_PERIOD - fb_delay
    shift = pump_on - own_pump_on
    timing = dict(first_reference=fb_first + REFERENCE_PERIOD - phase_step)
    if lock_cycles:
        timing = dict(first_reference=fb_first + REFERENCE_PERIOD, advance_from=2 + lock_cycles, advance=phase_step)
    case = Case(n=n, logic=False, band=band, code=code, stop=stop - shift, vstart=vlock + start_offset,
                pump_on=own_pump_on, start_phase=start_phase, surface=surface, vref_on_enable=fits.get("cp_enable"),
                name="step", **timing)
    result = run(fits, case, folder)
    after = result["edges"] > own_pump_on
    step_time = fb_first + (3 + lock_cycles) * REFERENCE_PERIOD - phase_step
    return {"times": result["edges"][after] + shift, "errors": result["errors"][after], "cpu": result["cpu"],
            "step_time": step_time + shift, "vlock": vlock, "kvco": slope(surface, vlock, vband), "vband": vband}

# ==============================================================================
#  fits.py
#  Block simulations and fits behind the loop model
# ==============================================================================
"""Usage: python3 -m ulualf.fits [--corner tt] [--wire 2]

Under signoff, without --corner, the corner, header and cell netlist come from
SIGNOFF_* and the runs go under SIGNOFF_DIR. Every fitted parameter goes to
stdout as 'name = value'; the CPU of each part goes to stderr."""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

from . import corners, junction, kitcells, loop, measure, spice
from .corners import BUILD, ROOT

BLOCKS = ("pfd", "cp", "alf", "ring", "band_dac", "outbuf", "div", "cmp", "bias")
SOURCE_OHM = 1000
EDGE = 30e-12
REF_SOURCE_OHM = 200

# ---- ring runs ---------------------------------------------------------------------
# Six VCTRL points a band fix its quintic. The gain falls toward both window
# edges, and a cubic through 0.3, 0.4, 0.6 and 0.7 VDD put KVCO at VHI at half
# the ring's in band 0 at ff (0.43 against 0.84 GHz/V); the points at 0.34 and
# 0.66 VDD hold the end slopes within about 10 %. Rings at VPA, VMID and VPB in three bands, and
# halfway in VBAND between neighbouring bands, check the surface between points.
RING_SHARES = (0.30, 0.34, 0.40, 0.60, 0.66, 0.70)
RING_CENTRE = 0.5
SHARE_CHECKS = {0: (0.36, 0.50, 0.64), 8: (0.36, 0.50, 0.64), 15: (0.36, 0.50, 0.64)}
VBAND_CHECKS = (1, 7, 13)  # lower band of each pair checked halfway, at VMID
POINTS_PER_CYCLE = 50.37  # off a whole number, so that the grid cannot lock to the period
SETTLE_CYCLES = 0.6
RUN_CYCLES = 2.8
# Steps above about 5 ps stop the ring with a time step too small in the low
# bands, so the step never exceeds the loop's own at the corner.
RING_STEP_CAP = 3.3e-12
RETRY_STEP = 2e-12
# Band 0 from 0.3 to 0.7 VDD lies inside these at every corner (ring bands bench)
FIRST_BAND_HZ = (1.1e9, 2.6e9)
CIN_BAND = 8
SURFACE_KEYS = ("c0_hz", "c1_hz_per_v", "c2_hz_per_v2", "c3_hz_per_v3", "c4_hz_per_v4", "c5_hz_per_v5")

# ---- band_dac runs -----------------------------------------------------------------
LEVEL_HOLD = 100e-9  # nine time constants with FAST high at ss
LEVEL_STEP = 2e-9
STEP_CODES = (8, 12)
STEP_AT = 2e-9
FAST_STOP = 120e-9
SLOW_STOP = 3e-6
FIT_START = 0.9  # the fit starts once this share of the step is still to come

# ---- cp, alf, bias, pfd ------------------------------------------------------------
PUMP_CODES = (8, 16, 32, 48, 63)
PROBE_CURRENT = 50e-6
ALF_SPAN = (1e3, 20e9)  # past the unity gain of an op-amp biased twice as hard at ff
ALF_JUDGED = (1e5, 200e6)
HOLD_HENRY = 1e9
PFD_FIRST = 0.1e-9
PFD_STOP = 0.45e-9


class FitError(ValueError):
    pass


@dataclasses.dataclass
class Corner:
    """Where the block decks find the corner and cells, and the corner's own values."""

    header: pathlib.Path
    cells: list
    folder: pathlib.Path
    vdd: float
    rscale: float
    cscale: float
    name: str = ""

    def run(self, name, lines, fallback=None):
        """Run one deck; a run that stalls in its operating point or time step is run once
        more with FALLBACK(lines), where given."""
        try:
            found, _, cpu = spice.run("\n".join(lines) + "\n", self.folder / name, name=name)
        except spice.SimulationFailed as failure:
            if fallback is None or not STALLED.search(str(failure) + stalled_log(self.folder / name / f"{name}.log")):
                raise
            log(f"{name}: {failure}; run again with the fallback settings")
            found, _, cpu = spice.run("\n".join(fallback(lines)) + "\n", self.folder / name, name=name)
            cpu += failure.cpu
        return found, cpu

    def includes(self, title):
        return [title] + [f".include {path}" for path in [self.header, *self.cells, self.folder / "kit_cells.spice"]]


STALLED = re.compile(r"timestep too small|operating point could not be simulated", re.IGNORECASE)
# Newton's own start fails for some decks at some corners. The pump's DC sweep then
# finds its state by ngspice's transient operating point entered at once, and the
# detector's by a transient operating point at a finer step, which leaves its flops
# clear (at tt with doubled wire loads).
OPTRAN_DC = "optran 1 1 1 10p 5n 0"
OPTRAN_FINE = "optran 0 0 0 5p 5n 0"


def stalled_log(path):
    path = pathlib.Path(path)
    return path.read_text(errors="replace") if path.is_file() else ""


def with_optran(lines, before, optran):
    """LINES with their optran line replaced by OPTRAN, or OPTRAN put before the line starting BEFORE."""
    if any(line.startswith("optran ") for line in lines):
        return [optran if line.startswith("optran ") else line for line in lines]
    index = next(index for index, line in enumerate(lines) if line.startswith(before))
    return lines[:index] + [optran] + lines[index:]


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationFailed(f"{where} did not print {', '.join(missing)}")
    return [found[name] for name in names]


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


# ==============================================================================
#  Fits
# ==============================================================================

def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=complex))):
            raise FitError("a value to fit is not finite")


def fit_line(codes, currents):
    """Least-squares current = slope x code + offset. Returns (slope, offset, worst misfit)."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape:
        raise FitError("codes and currents must be one-dimensional and of equal length")
    if len(np.unique(codes)) < 3:
        raise FitError("a line through pump codes needs three codes or more")
    _finite(codes, currents)
    basis = np.column_stack([codes, np.ones_like(codes)])
    (slope, offset), *_ = np.linalg.lstsq(basis, currents, rcond=None)
    misfit = float(np.max(np.abs(basis @ np.array([slope, offset]) - currents)))
    return float(slope), float(offset), misfit


def fit_step(time, value, start):
    """First-order step response value = final + (initial - final) exp(-(t - start) / tau).

    The fit begins where FIT_START of the step is still to come, past the edge of the
    code, and runs to the end of the record, which must reach the settled value.
    Returns (tau, initial, final)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 10:
        raise FitError("a step record needs ten points or more of equal length")
    _finite(time, value)
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise strictly")
    before = value[time <= start]
    if len(before) == 0:
        raise FitError("the record does not begin before the step")
    initial = float(before[-1])
    final = float(value[-1])
    step = final - initial
    if step == 0:
        raise FitError("the record shows no step")
    remaining = (final - value) / step
    late = np.nonzero((time > start) & (remaining <= FIT_START))[0]
    if len(late) == 0:
        raise FitError("the record never moves a tenth of its step")
    window = slice(late[0], None)
    t, v = time[window] - start, value[window]
    if len(t) < 8:
        raise FitError("too few points after the step to fit")

    def residual(tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
        return float(np.sum((basis @ coefficients - v) ** 2)), coefficients

    # Golden-section search on log tau
    low, high = np.log(max(t[0], (t[-1] - t[0]) * 1e-4)), np.log(t[-1])
    ratio = (np.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = residual(np.exp(a))[0], residual(np.exp(b))[0]
    for _ in range(120):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = residual(np.exp(a))[0]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = residual(np.exp(b))[0]
    tau = float(np.exp((low + high) / 2))
    _, (settled, _) = residual(tau)
    if tau > t[-1] / 4:
        raise FitError(f"the record stops after {t[-1] / tau:.1f} time constants, too early to fit")
    if abs(settled - final) > 0.02 * abs(step):
        raise FitError("the fitted step does not settle where the record ends")
    return tau, initial, float(settled)


def fit_band_surface(points, vband, centre):
    """Per-band quintic in VCTRL about CENTRE, coefficients against each band's VBAND.

    points: (band, vband, vctrl, frequency) rows, six VCTRL values or more in
    every band; vband: the DC VBAND of each band. Returns the surface and the
    worst misfit of the polynomials at their own points in hertz (zero where a
    band has just six)."""
    vband = np.asarray(vband, dtype=float)
    if vband.ndim != 1 or len(vband) < 2:
        raise FitError("the surface needs the VBAND of two bands or more")
    _finite(vband)
    if np.any(np.diff(vband) <= 0):
        raise FitError("VBAND does not rise with the band code")
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) == 0:
        raise FitError("ring points must be (band, vband, vctrl, frequency) rows")
    _finite(rows)
    coefficients, misfit = [], 0.0
    for band in range(len(vband)):
        chosen = rows[rows[:, 0] == band]
        if len(np.unique(chosen[:, 2])) < len(SURFACE_KEYS):
            raise FitError(f"band {band} has {len(np.unique(chosen[:, 2]))} VCTRL points,"
                           f" not {len(SURFACE_KEYS)} or more")
        if np.any(np.abs(chosen[:, 1] - vband[band]) > 1e-6):
            raise FitError(f"the points of band {band} were not run at its VBAND")
        if np.any(chosen[:, 3] <= 0):
            raise FitError(f"band {band} holds a frequency that is not positive")
        offset = chosen[:, 2] - centre
        basis = np.column_stack([offset ** power for power in range(len(SURFACE_KEYS))])
        solution, *_ = np.linalg.lstsq(basis, chosen[:, 3], rcond=None)
        misfit = max(misfit, float(np.max(np.abs(basis @ solution - chosen[:, 3]))))
        coefficients.append(solution)
    columns = [list(map(float, column)) for column in zip(*coefficients)]
    surface = {"vc0_v": float(centre), "vband_v": list(map(float, vband))}
    surface.update(zip(SURFACE_KEYS, columns))
    return surface, misfit


def _along_vband(values, vband, at):
    """Piecewise-linear in VBAND, carried on along the end segments outside the bands."""
    values = np.asarray(values, dtype=float)
    index = np.clip(np.searchsorted(vband, at) - 1, 0, len(vband) - 2)
    share = (at - vband[index]) / (vband[index + 1] - vband[index])
    return values[index] + share * (values[index + 1] - values[index])


def ring_frequency(surface, vctrl, vband):
    """The fitted ring frequency in hertz at VCTRL and VBAND (volts, scalars or arrays).

    f = c0 + c1 x + ... + c5 x^5 with x = VCTRL - vc0, each coefficient linear in
    VBAND between the DC VBAND of neighbouring bands and carried on past the end bands."""
    nodes = np.asarray(surface["vband_v"], dtype=float)
    vband = np.asarray(vband, dtype=float)
    offset = np.asarray(vctrl, dtype=float) - surface["vc0_v"]
    return sum(_along_vband(surface[key], nodes, vband) * offset ** power for power, key in enumerate(SURFACE_KEYS))


def filter_impedance(frequency, a0, gbw, p2, rp, cp, r1, c1):
    """VCTRL / I_in of the filter around a two-pole op-amp, for current into VCP.

    The op-amp is a0 / ((1 + s / w1)(1 + s / w2)), with w1 = 2 pi gbw / a0 and
    w2 = 2 pi p2; RP and CP form the prefilter and R1-C1 the integrator."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = opamp_gain(frequency, a0, gbw, p2)
    feedback = 1 / (r1 + 1 / (s * c1))
    return -gain / (s * cp + (1 + gain) * feedback * (1 + s * cp * rp))


def opamp_gain(frequency, a0, gbw, p2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return a0 / ((1 + s * a0 / (2 * np.pi * gbw)) * (1 + s / (2 * np.pi * p2)))


def _misfit(measured, fitted):
    ratio = np.asarray(fitted) / np.asarray(measured)
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def fit_filter(frequency, impedance, gain, passives, judged=ALF_JUDGED):
    """The op-amp's a0, gbw and p2 fitted to the transistor filter's .ac run.

    frequency, impedance (VCTRL / I_in) and gain (-VCTRL / V(sum)) are the run's
    complex records; passives holds rp, cp, r1 and c1. a0 is the gain at the
    lowest frequency of the run. gbw and p2 are fitted to the impedance over
    JUDGED, because the impedance barely shows a0 and the op-amp's own gain has a
    pole-zero pair below 10 MHz that two poles cannot follow. Returns the
    parameters and the impedance's worst misfit in dB and degrees over JUDGED."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.shape != gain.shape:
        raise FitError("frequency, impedance and gain must be one-dimensional and of equal length")
    _finite(frequency, impedance, gain)
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must rise strictly")
    inside = (frequency >= judged[0]) & (frequency <= judged[1])
    if np.count_nonzero(inside) < 10 or frequency[0] > judged[0] or frequency[-1] < judged[1]:
        raise FitError("the run does not cover the judged range with ten points")
    rp, cp, r1, c1 = (float(passives[key]) for key in ("rp", "cp", "r1", "c1"))
    if min(rp, cp, r1, c1) <= 0:
        raise FitError("a passive of the filter is not positive")

    # Starting values from the gain record
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise FitError("the op-amp gain does not fall through unity inside the run")
    a0 = float(magnitude[0])
    crossing = np.nonzero(magnitude < 1)[0][0]
    gbw = float(np.exp(np.interp(0.0, -np.log(magnitude[crossing - 1:crossing + 1]),
                                 np.log(frequency[crossing - 1:crossing + 1]))))
    p2 = 3 * gbw
    measured = impedance[inside]
    judged_frequency = frequency[inside]

    def residuals(logs):
        g, p = np.exp(logs)
        ratio = filter_impedance(judged_frequency, a0, g, p, rp, cp, r1, c1) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    # Levenberg-Marquardt on the logarithms of gbw and p2
    logs = np.log([gbw, p2])
    damping = 1e-3
    current = residuals(logs)
    for _ in range(200):
        jacobian = np.empty((len(current), 2))
        for k in range(2):
            shifted = logs.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residuals(shifted) - current) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ current)
        trial = residuals(logs + step)
        if np.sum(trial ** 2) < np.sum(current ** 2):
            logs, current, damping = logs + step, trial, damping / 3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    gbw, p2 = (float(value) for value in np.exp(logs))
    db, degrees = _misfit(measured, filter_impedance(judged_frequency, a0, gbw, p2, rp, cp, r1, c1))
    return {"a0": a0, "gbw_hz": gbw, "p2_hz": p2,
            "misfit_db": float(np.max(np.abs(db))), "misfit_deg": float(np.max(np.abs(degrees)))}


def overlap(time, first, second, level):
    """Width of the first interval in which FIRST and SECOND are both above LEVEL."""
    starts, ends = [], []
    for wave in (first, second):
        rises = measure.crossings(time, wave, level, "rise")
        falls = measure.crossings(time, wave, level, "fall")
        if len(rises) == 0:
            raise measure.MeasurementError("an output never rose")
        later = falls[falls > rises[0]]
        if len(later) == 0:
            raise measure.MeasurementError("an output rose and never fell")
        starts.append(rises[0])
        ends.append(later[0])
    width = min(ends) - max(starts)
    if width <= 0:
        raise measure.MeasurementError("the two outputs were never high together")
    return float(width)


# ==============================================================================
#  Block runs
# ==============================================================================

def logic(name, level, vdd):
    """A static logic input through the logic's source resistance."""
    return [f"V{name} {name}_source 0 {level * vdd:.6g}", f"R{name} {name}_source {name} {SOURCE_OHM}",
            f"Cw_{name} {name} 0 {{1f * wire * cscale}}"]


def stepped(node, levels, vdd):
    """A logic level that takes levels[k] at state k of a .dc sweep of v(state).

    Each level holds for half a state around its own and ramps over the other
    half, so that the sweep moves every switch through its on-resistance from a
    converged neighbour. An operating point from scratch at each state cost a
    whole gmin stepping every time."""
    points = []
    for index, level in enumerate(levels):
        points += [(index - 0.25, level * vdd), (index + 0.25, level * vdd)]
    table = ", ".join(f"{x:g}, {y:.6g}" for x, y in points)
    return f"B{node} {node} 0 V = pwl(v(state), {table})"


def state_rows(path, names, count):
    """The rows of a state sweep at each whole state, from its wrdata file."""
    scale, columns = spice.read_wrdata(path, names)
    rows = []
    for state in range(count):
        index = np.nonzero(np.abs(scale - state) < 1e-6)[0]
        if len(index) != 1:
            raise spice.SimulationFailed(f"{path} holds no point at state {state}; the sweep stopped short")
        rows.append({name: float(columns[name][index[0]]) for name in names})
    return rows


# ---- bias ------------------------------------------------------------------------
def run_bias(corner):
    """Taps with PRE high, the preset taps' source resistance and both bias currents.

    IBIAS_CP and IBIAS_ALF feed the input diodes of the cp and alf alone, which
    carry nearly the whole DC current of each pin. The bias bench runs the whole
    blocks."""
    lines = corner.includes("ulualf bias fit")
    lines += ["VDD vdd 0 {vdd}", *logic("en", 1, corner.vdd), *logic("pre", 1, corner.vdd)]
    lines += [
        "Xbias en pre ibias_cp ibias_alf vlo vmid vhi vpa vpb vdd 0 ulualf_bias",
        "Vmeter_cp ibias_cp cp_in 0",
        "Vmeter_alf ibias_alf alf_in 0",
        junction.annotate("Ncp_diode cp_in cp_in 0 0 nmos_lvt l=84n nfin=10"),
        junction.annotate("Nalf_diode alf_in alf_in 0 0 nmos_lvt l=42n nfin=8 nf=8"),
        "Iprobe_vmid 0 vmid 0",
        "Iprobe_vpa 0 vpa 0",
        "Iprobe_vpb 0 vpb 0",
    ]
    for net, load in (("ibias_cp", 1), ("ibias_alf", 1), ("vlo", 1), ("vhi", 1), ("vmid", 1), ("vpa", 1), ("vpb", 1)):
        lines.append(f"Cw_{net} {net} 0 {{{load}f * wire * cscale}}")
    lines += [".options reltol=1e-4 itl1=1000 itl4=100 rshunt=1e12", ".control", "op"]
    lines += [f"let {net}_v = v({net})" for net in ("vlo", "vmid", "vhi", "vpa", "vpb")]
    lines += [f"print {net}_v" for net in ("vlo", "vmid", "vhi", "vpa", "vpb")]
    lines += ["let ibias_cp_a = i(vmeter_cp)", "let ibias_alf_a = i(vmeter_alf)", "print ibias_cp_a ibias_alf_a"]
    for tap in ("vmid", "vpa", "vpb"):
        for sign, label in ((1, "in"), (-1, "out")):
            lines += [f"alter iprobe_{tap} dc = {sign * PROBE_CURRENT:g}", "op",
                      f"let {tap}_{label} = v({tap})", f"print {tap}_{label}"]
        lines.append(f"alter iprobe_{tap} dc = 0")
    lines += [".endc", ".end"]
    found, cpu = corner.run("bias", lines)
    names = ["vlo_v", "vmid_v", "vhi_v", "vpa_v", "vpb_v", "ibias_cp_a", "ibias_alf_a"]
    names += [f"{tap}_{label}" for tap in ("vmid", "vpa", "vpb") for label in ("in", "out")]
    values = dict(zip(names, require(found, names, "the bias run")))
    result = {key: values[f"{key}_v"] for key in ("vlo", "vmid", "vhi", "vpa", "vpb")}
    for tap in ("vmid", "vpa", "vpb"):
        result[f"{tap}_ohm"] = (values[f"{tap}_in"] - values[f"{tap}_out"]) / (2 * PROBE_CURRENT)
    result["preset_ohm"] = max(result["vmid_ohm"], result["vpa_ohm"], result["vpb_ohm"])
    result["ibias_cp_a"] = values["ibias_cp_a"]
    result["ibias_alf_a"] = values["ibias_alf_a"]
    for key in ("vlo", "vmid", "vhi", "vpa", "vpb"):
        if not 0 < result[key] < corner.vdd:
            raise FitError(f"{key} reads {result[key]:.4g} V, outside the supply")
    if not result["vlo"] < result["vpa"] < result["vmid"] < result["vpb"] < result["vhi"]:
        raise FitError("the bias taps are out of order")
    if min(result["vmid_ohm"], result["vpa_ohm"], result["vpb_ohm"]) <= 0:
        raise FitError("a preset tap reads no source resistance")
    if min(result["ibias_cp_a"], result["ibias_alf_a"]) <= 0:
        raise FitError("a bias output carries no current")
    return result, cpu


# ---- cp --------------------------------------------------------------------------
def run_cp(corner, ibias):
    """Up and down currents at VCP = VREF at each code, EN high, the replica running."""
    vdd = corner.vdd
    states = [(code, side) for code in PUMP_CODES for side in ("up", "dn")]
    lines = corner.includes("ulualf cp fit")
    lines += ["VDD vdd 0 {vdd}", "Vstate state 0 0", f"Ibias vdd ibias_cp {ibias:.6e}",
              "Cw_ibias ibias_cp 0 {1f * wire * cscale}"]
    for index in range(6):
        lines += [stepped(f"code{index}_source", [(code >> index) & 1 for code, _ in states], vdd),
                  f"Rcode{index} code{index}_source code{index} {SOURCE_OHM}",
                  f"Cw_code{index} code{index} 0 {{1f * wire * cscale}}"]
    lines += logic("en", 1, vdd)
    for net in ("up", "upb", "dn", "dnb"):
        levels = [int((side == net.rstrip("b")) != net.endswith("b")) for _, side in states]
        lines += [stepped(f"{net}_in", levels, vdd),
                  f"X{net}_buffer 0 vdd {net}_in {net} BUFx2_ASAP7_75t_R",
                  f"Cw_{net} {net} 0 {{1f * wire * cscale}}"]
    lines += [
        "Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 en ibias_cp vcp_pin vref vdd 0 ulualf_cp",
        "Vpin vcp vcp_pin 0",
        "Ehold vcp_copy 0 vref 0 1",
        "Rhold vcp_copy vcp 1",
        "Cw_vcp vcp 0 {1f * wire * cscale}",
        "Cw_vref vref 0 {2f * wire * cscale}",
        ".control",
        f"dc vstate 0 {len(states) - 1} 0.125",
        "set wr_singlescale",
        "wrdata pump.txt i(vpin) v(vref)",
        ".endc",
        ".end",
    ]
    _, cpu = corner.run("cp", lines, fallback=lambda deck: with_optran(deck, "dc ", OPTRAN_DC))
    rows = state_rows(corner.folder / "cp" / "pump.txt", ["current", "vref"], len(states))
    currents = {}
    for (code, side), row in zip(states, rows):
        # The pin current is positive into the pump, so UP (sinking) reads positive
        currents[code, side] = row["current"] if side == "up" else -row["current"]
    codes = [(code, currents[code, "up"], currents[code, "dn"]) for code in PUMP_CODES]
    if any(min(up, down) <= 0 for _, up, down in codes):
        raise FitError("a pump side gives no current, or current of the wrong sign")
    up = fit_line(PUMP_CODES, [row[1] for row in codes])
    down = fit_line(PUMP_CODES, [row[2] for row in codes])
    both = fit_line(PUMP_CODES, [(row[1] + row[2]) / 2 for row in codes])
    if min(up[0], down[0]) <= 0:
        raise FitError("the pump current does not rise with the code")
    vref = [row["vref"] for row in rows]
    result = {
        "icp_a_per_code": both[0], "icp_offset_a": both[1],
        "up_a_per_code": up[0], "up_offset_a": up[1],
        "dn_a_per_code": down[0], "dn_offset_a": down[1],
        "misfit_a": max(up[2], down[2]),
        "codes": codes, "vref_v": float(np.mean(vref)), "vref_spread_v": float(np.ptp(vref)), "ibias_a": ibias,
    }
    return result, cpu


# ---- band_dac --------------------------------------------------------------------
def held_ring(vdd, vctrl):
    """The ring as VBAND's load, its phases held in one state of its cycle by sources,
    so that the band_dac runs can take long steps."""
    lines = [f"Vctrl vctrl 0 {vctrl:.6g}",
             "Xring vctrl vband p3 p2 p1 p0 n3 n2 n1 n0 vdd 0 ulualf_ring"]
    for index in range(4):
        high = index % 2
        lines += [f"Vhold_p{index} p{index} 0 {high * vdd:.6g}", f"Vhold_n{index} n{index} 0 {(1 - high) * vdd:.6g}"]
    return lines


def band_dac_deck(corner, title, inputs, fast):
    """The band_dac with its code from INPUTS (one source line for each band{k}_in), FAST
    static, and the held ring on VBAND."""
    lines = corner.includes(title)
    lines += ["VDD vdd 0 {vdd}", *inputs]
    # The code comes through the logic's source resistance, as in the loop decks. Kit
    # buffers on the tree's gates stopped the level run at its first code edge.
    for index in range(4):
        lines += [f"Rband{index} band{index}_in band{index} {SOURCE_OHM}",
                  f"Cw_band{index} band{index} 0 {{1f * wire * cscale}}"]
    lines += logic("fast", fast, corner.vdd)
    lines += ["Xdac band3 band2 band1 band0 fast vband vdd 0 ulualf_band_dac",
              "Cw_vband vband 0 {2f * wire * cscale}",
              "Cw_vctrl vctrl 0 {2f * wire * cscale}"]
    lines += held_ring(corner.vdd, RING_CENTRE * corner.vdd)
    # The ring's tails and degeneration node lie between devices that are off at
    # DC, so the operating point needs rshunt, as in the ring benches.
    lines.append(".options method=trap rshunt=1e9")
    return lines


def code_steps(index, changes, vdd):
    """PWL of bit INDEX for (time, code) changes; the first code holds from time zero."""
    points = [f"0 {((changes[0][1] >> index) & 1) * vdd:.6g}"]
    for (_, before), (time, code) in zip(changes, changes[1:]):
        points.append(f"{time:.6e} {((before >> index) & 1) * vdd:.6g}"
                      f" {time + EDGE:.6e} {((code >> index) & 1) * vdd:.6g}")
    return f"Vband{index} band{index}_in 0 PWL({' '.join(points)})"


def run_band_dac(corner):
    """VBAND of every code, and the step from code 8 to 12 with FAST high and low.

    The levels are read at the end of one run that steps through the codes with
    FAST high. An operating point at each code, or a .dc sweep through them, fell
    back on gmin stepping again and again and cost more. With no current in RF the
    settled level is the DC one."""
    vdd = corner.vdd
    changes = [(code * LEVEL_HOLD, code) for code in range(16)]
    inputs = [code_steps(index, changes, vdd) for index in range(4)]
    stop = 16 * LEVEL_HOLD
    lines = band_dac_deck(corner, "ulualf band_dac levels", inputs, fast=1)
    lines += [".control", f"tran {LEVEL_STEP / 4:.4g} {stop:.4g} 0 {LEVEL_STEP:.4g}", "set wr_singlescale",
              "wrdata levels.txt v(vband)", ".endc", ".end"]
    _, cpu = corner.run("band_dac_levels", lines)
    time, waves = spice.read_wrdata(corner.folder / "band_dac_levels" / "levels.txt", ["vband"])
    spice.require_stop(time, stop, "band_dac_levels")
    ends = (np.arange(16) + 1) * LEVEL_HOLD - LEVEL_STEP
    vband = list(map(float, np.interp(ends, time, waves["vband"])))
    drift = np.interp(ends - LEVEL_STEP * 5, time, waves["vband"]) - vband
    if np.max(np.abs(drift)) > 0.1e-3:
        raise FitError(f"VBAND still moves by {np.max(np.abs(drift)) * 1e3:.3f} mV at the end of a code")
    if np.any(np.diff(vband) <= 0):
        raise FitError("VBAND does not rise with the code")

    taus = {}
    first, second = STEP_CODES
    for label, fast, stop in (("fast", 1, FAST_STOP), ("slow", 0, SLOW_STOP)):
        inputs = [code_steps(index, [(0, first), (STEP_AT, second)], vdd) for index in range(4)]
        lines = band_dac_deck(corner, f"ulualf band_dac step, FAST {'high' if fast else 'low'}", inputs, fast)
        lines += [".control", f"tran {stop / 2000:.4g} {stop:.4g} 0 {stop / 600:.4g}", "set wr_singlescale",
                  "wrdata step.txt v(vband)", ".endc", ".end"]
        name = f"band_dac_{label}"
        _, spent = corner.run(name, lines)
        cpu += spent
        time, waves = spice.read_wrdata(corner.folder / name / "step.txt", ["vband"])
        spice.require_stop(time, stop, name)
        tau, start_value, settled = fit_step(time, waves["vband"], STEP_AT + EDGE / 2)
        for expected, seen, what in ((vband[first], start_value, "before"), (vband[second], settled, "after")):
            if abs(seen - expected) > 0.5e-3:
                raise FitError(f"VBAND {what} the {label} step reads {seen:.4f} V against {expected:.4f} V")
        taus[label] = tau
    return {"vband_v": list(map(float, vband)), "tau_fast_s": taus["fast"], "tau_slow_s": taus["slow"]}, cpu


# ---- alf -------------------------------------------------------------------------
def run_alf(corner, vref, ibias, bias, vband):
    """Transfer impedance VCTRL / I_in with current injected at VCP, and the op-amp's gain.

    The filter drives the ring and the comparators as in the loop. A 1 GH inductor
    from VCTRL back to VCP sets the operating point at VMID, since the integrator
    has none of its own, and is open from a few hertz up."""
    vdd = corner.vdd
    lines = corner.includes("ulualf alf fit")
    lines += [
        "VDD vdd 0 {vdd}",
        f"Vref vref 0 {vref:.6f}",
        f"Ibias vdd ibias_alf {ibias:.6e}",
        "Iin 0 vcp dc 0 ac 1",
        f"Lhold vctrl hold {HOLD_HENRY:g}",
        f"Vhold hold vcp {RING_CENTRE * vdd - vref:.6f}",
        f"Vpre vpre_source 0 {bias['vmid']:.6f}",
        f"Rpre vpre_source vpre {bias['vmid_ohm']:.3f}",
        *logic("pre_follow", 0, vdd), *logic("pre_charge", 0, vdd),
        "Xalf vcp vref vpre pre_follow pre_charge ibias_alf vctrl vdd 0 ulualf_alf",
        f"Vband vband 0 {vband:.6f}",
        "Xring vctrl vband p3 p2 p1 p0 n3 n2 n1 n0 vdd 0 ulualf_ring",
        f"Vlo vlo 0 {bias['vlo']:.6f}",
        f"Vhi vhi 0 {bias['vhi']:.6f}",
        *logic("clk", 0, vdd),
        "Xcmp vctrl vlo vhi clk cmp_hi cmp_lo vdd 0 ulualf_cmp",
    ]
    for net, load in (("vcp", 1), ("vref", 2), ("ibias_alf", 1), ("vpre", 1), ("vctrl", 2), ("vband", 2),
                      ("vlo", 1), ("vhi", 1), ("cmp_hi", 1), ("cmp_lo", 1), ("p0", 1), ("n0", 1)):
        lines.append(f"Cw_{net} {net} 0 {{{load}f * wire * cscale}}")
    for net in ("p1", "p2", "p3", "n1", "n2", "n3"):
        lines.append(f"Cw_{net} {net} 0 {{0.15f * wire * cscale}}")
    lines += [
        ".options rshunt=1e12",
        ".control",
        f"ac dec 20 {ALF_SPAN[0]:g} {ALF_SPAN[1]:g}",
        "let rp = @r.xalf.rp[resistance]",
        "let cp = @c.xalf.cp[capacitance]",
        "let r1 = @r.xalf.r1[resistance]",
        "let c1 = @c.xalf.c1[capacitance]",
        "print rp cp r1 c1",
        "set wr_singlescale",
        "wrdata alf.txt real(v(vctrl)) imag(v(vctrl)) real(v(xalf.sum)) imag(v(xalf.sum))",
        "op",
        "let vctrl_op = v(vctrl)",
        "print vctrl_op",
        ".endc",
        ".end",
    ]
    found, cpu = corner.run("alf", lines)
    passives = dict(zip(("rp", "cp", "r1", "c1"), require(found, ["rp", "cp", "r1", "c1"], "the alf run")))
    vctrl, = require(found, ["vctrl_op"], "the alf run")
    if abs(vctrl - RING_CENTRE * vdd) > 5e-3:
        raise FitError(f"the filter's operating point holds VCTRL at {vctrl:.4f} V, not VMID")
    path = corner.folder / "alf" / "alf.txt"
    frequency, columns = read_ac(path, ["vctrl_re", "vctrl_im", "sum_re", "sum_im"])
    impedance = columns["vctrl_re"] + 1j * columns["vctrl_im"]
    gain = -impedance / (columns["sum_re"] + 1j * columns["sum_im"])
    fitted = fit_filter(frequency, impedance, gain, passives)
    result = dict(passives, **fitted, vref_v=vref)
    return result, cpu


def read_ac(path, names):
    """wrdata of an .ac run: frequency, then each name's column; ngspice writes the
    scale with its imaginary part, which is dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationFailed(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] == len(names) + 1:
        frequency, values = data[:, 0], data[:, 1:]
    elif data.shape[1] == len(names) + 2:
        frequency, values = data[:, 0], data[:, 2:]
    else:
        raise spice.SimulationFailed(f"{path} has {data.shape[1]} columns for {len(names)} records")
    return frequency, {name: values[:, index] for index, name in enumerate(names)}


# ---- ring ------------------------------------------------------------------------
def ring_instance(index, vctrl, vband="vband", divider=False, load_supply="vdd"):
    """One ring at its own VCTRL, with the outbuf and its loads on P0 and N0 as in the loop.

    With DIVIDER the ulualf_div takes DIV_IN, counting at the M set on the shared
    nets m3 to m0, and its outputs carry the loads of the ring bench (FB its wire,
    CLK_DIV2 a BUFx2_ASAP7_75t_R). Without it the divider's input inverter stands in.
    The clock tree's buffers on CLK_OUT take LOAD_SUPPLY."""
    k = index
    lines = [
        f"Vctrl{k} vctrl{k} 0 {vctrl:.6f}",
        f"Xring{k} vctrl{k} {vband} p3_{k} p2_{k} p1_{k} p0_{k} n3_{k} n2_{k} n1_{k} n0_{k} vdd 0 ulualf_ring",
        f"Xout{k} p0_{k} n0_{k} clk_out{k} div_in{k} vdd 0 ulualf_outbuf",
    ]
    lines += [f"Xtree{t}_{k} 0 {load_supply} clk_out{k} tree{t}_{k} BUFx4_ASAP7_75t_R" for t in range(1, 5)]
    loads = [("vctrl", 2), ("p0_", 1), ("n0_", 1), ("clk_out", 5), ("div_in", 1)]
    if divider:
        lines += [f"Xdiv{k} div_in{k} m3 m2 m1 m0 fb{k} clk_div2_{k} vdd 0 ulualf_div",
                  f"Xlogic{k} 0 vdd clk_div2_{k} logic_clk{k} BUFx2_ASAP7_75t_R"]
        loads += [("fb", 1), ("clk_div2_", 1), ("logic_clk", 1)]
    else:
        # The divider's input inverter stands in for the divider, as in the ring bands bench
        lines += [junction.annotate(f"Ndiv_n{k} div_y{k} div_in{k} 0 0 nmos_lvt l=21n nfin=2"),
                  junction.annotate(f"Ndiv_p{k} div_y{k} div_in{k} vdd vdd pmos_lvt l=21n nfin=3"),
                  f"Cw_div_y{k} div_y{k} 0 {{0.15f * wire * cscale}}"]
    loads += [(f"tree{t}_", 1) for t in range(1, 5)]
    loads += [(f"{side}{stage}_", 0.15) for side in "pn" for stage in (1, 2, 3)]
    lines += [f"Cw_{net}{k} {net}{k} 0 {{{load}f * wire * cscale}}" for net, load in loads]
    return lines


def start_state(index, vdd, latched=False):
    """Phases apart, high and low alternating around the ring, so no cell starts latched.

    LATCHED puts P = N in every cell instead, high in the first cell and alternating
    around the ring as in the ring start bench: the common-mode state from which
    the ring must still start."""
    values = []
    for stage in range(4):
        if latched:
            high = low = 1 - stage % 2
        else:
            high, low = stage % 2, 1 - stage % 2
        values += [f"v(p{stage}_{index})={high * vdd:.6g}", f"v(n{stage}_{index})={low * vdd:.6g}"]
    return ".ic " + " ".join(values)


def ring_frequency_of(time, wave, start):
    """Mean of the frequencies read from rising and from falling zero crossings after START."""
    found = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(time, wave, 0.0, edge)
        edges = edges[edges >= start]
        if len(edges) < 2:
            raise measure.MeasurementError(f"only {len(edges)} {edge} crossings after {start:g} s")
        found.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return float(np.mean(found))


def ring_transient(corner, name, lines, count, step, stop, uic=True, options="method=trap rshunt=1e9"):
    """A transient of the rings 0 to COUNT - 1 of a deck; returns time, P0 - N0 of each
    ring, the step used and the CPU. A run that stalls at an edge is run once more
    at the ring benches' step."""
    def deck(step):
        return lines + [f".options {options}", ".control",
                        f"tran {step / 4:.4g} {stop:.6e} 0 {step:.4g}" + (" uic" if uic else ""),
                        "set wr_singlescale",
                        "wrdata rings.txt " + " ".join(f"v(p0_{k})-v(n0_{k})" for k in range(count)),
                        ".endc", ".end"]

    cpu = 0.0
    try:
        _, cpu = corner.run(name, deck(step))
    except spice.SimulationFailed as failure:
        log_path = corner.folder / name / f"{name}.log"
        log_text = log_path.read_text() if log_path.is_file() else ""
        if "timestep too small" not in log_text.lower() or step <= RETRY_STEP:
            raise
        cpu += failure.cpu
        step = RETRY_STEP
        _, spent = corner.run(name, deck(step))
        cpu += spent
    time, waves = spice.read_wrdata(corner.folder / name / "rings.txt", [str(k) for k in range(count)])
    spice.require_stop(time, stop, name)
    return time, [waves[str(k)] for k in range(count)], step, cpu


def run_rings(corner, name, vband, vctrls, fastest_hz, slowest_hz):
    """Free-running rings at one VBAND; returns each ring's frequency and the step used."""
    cap = loop.MAX_STEP.get(corner.name, RING_STEP_CAP)
    step = min(1 / (fastest_hz * POINTS_PER_CYCLE), cap)
    stop = RUN_CYCLES / slowest_hz
    settle = SETTLE_CYCLES / slowest_hz
    lines = corner.includes(f"ulualf ring fit, {name}")
    lines += ["VDD vdd 0 {vdd}", f"Vband vband 0 {vband:.6f}", "Cw_vband vband 0 {2f * wire * cscale}"]
    for index, vctrl in enumerate(vctrls):
        lines += ring_instance(index, vctrl)
        lines.append(start_state(index, corner.vdd))
    # The run starts from the .ic phases without an operating point, which cost more
    # than the run itself; the other nodes settle within the first cycle.
    time, waves, step, cpu = ring_transient(corner, name, lines, len(vctrls), step, stop)
    frequencies = [ring_frequency_of(time, wave, settle) for wave in waves]
    return frequencies, step, cpu


def run_ring(corner, vband):
    """Every band at four VCTRL points, the check rings and the gate load on VCTRL."""
    vdd = corner.vdd
    middle = RING_CENTRE * vdd
    points, checks, steps, cpu = [], [], [], 0.0
    lowest, highest, density = {}, {}, []
    for band in range(16):
        # Bounds for the step and the run: the band below is slower at every VCTRL
        if band == 0:
            slowest, fastest = FIRST_BAND_HZ
        else:
            slowest = lowest[band - 1]
            growth = highest[band - 1] / highest[band - 2] if band > 1 else 1.2
            fastest = highest[band - 1] * growth * 1.02
        shares = list(RING_SHARES) + list(SHARE_CHECKS.get(band, ()))
        frequencies, step, spent = run_rings(corner, f"ring_band{band:02d}", vband[band],
                                             [share * vdd for share in shares], fastest, slowest)
        cpu += spent
        steps.append(step)
        density.append(1 / (max(frequencies) * step))
        for share, frequency in zip(shares, frequencies):
            row = (band, float(vband[band]), float(share * vdd), float(frequency))
            (points if share in RING_SHARES else checks).append(row)
        main = frequencies[:len(RING_SHARES)]
        if np.any(np.diff(main) <= 0):
            raise FitError(f"band {band}: the ring's frequency does not rise with VCTRL")
        lowest[band], highest[band] = min(frequencies), max(frequencies)
        if band > 0 and lowest[band] <= lowest[band - 1]:
            raise FitError(f"band {band} is not faster than band {band - 1} at 0.3 VDD")

    surface, _ = fit_band_surface(points, vband, middle)
    for band in VBAND_CHECKS:
        halfway = (vband[band] + vband[band + 1]) / 2
        slowest = float(ring_frequency(surface, middle, vband[band]))
        fastest = float(ring_frequency(surface, middle, vband[band + 1]))
        frequencies, step, spent = run_rings(corner, f"ring_halfway{band:02d}", halfway, [middle],
                                             fastest * 1.02, slowest / 1.02)
        cpu += spent
        steps.append(step)
        density.append(1 / (frequencies[0] * step))
        checks.append((band + 0.5, float(halfway), float(middle), float(frequencies[0])))

    misses = [float(ring_frequency(surface, v, b)) - f for _, b, v, f in checks]
    worst = int(np.argmax(np.abs(misses)))
    between = [abs(miss) for miss, check in zip(misses, checks) if check[0] % 1]
    within = [abs(miss) for miss, check in zip(misses, checks) if not check[0] % 1]
    setup = loop.Setup(header=corner.header, cells=corner.cells, folder=corner.folder, vdd=vdd)
    cin, spent = loop.ring_input_capacitance(setup, middle, vband[CIN_BAND])
    cpu += spent
    result = {"points": points, "checks": checks, "misses_hz": misses, "surface": surface,
              "misfit_hz": abs(misses[worst]), "misfit_pct": 100 * max(abs(m) / c[3] for m, c in zip(misses, checks)),
              "misfit_in_band_hz": max(within), "misfit_between_bands_hz": max(between),
              "cin_f": cin, "points_per_cycle_min": float(min(density)), "max_step_s": max(steps)}
    return result, cpu


def run_ring_load(corner, vband):
    """The ring's gate load on VCTRL alone, at the same point as in run_ring."""
    setup = loop.Setup(header=corner.header, cells=corner.cells, folder=corner.folder, vdd=corner.vdd)
    cin, cpu = loop.ring_input_capacitance(setup, RING_CENTRE * corner.vdd, vband[CIN_BAND])
    return {"cin_f": cin}, cpu


# ---- pfd -------------------------------------------------------------------------
def run_pfd(corner, ibias):
    """Reset pulse with REF and FB rising together, the pump at code 32 as the load."""
    vdd = corner.vdd
    pulse = f"PULSE(0 {vdd:.6g} {PFD_FIRST:.4g} {EDGE:.4g} {EDGE:.4g} {1.5e-9:.4g} {3.2e-9:.4g})"
    lines = corner.includes("ulualf pfd fit")
    lines += [
        "VDD vdd 0 {vdd}",
        f"Vref_source ref_source 0 {pulse}",
        f"Rref ref_source ref_in {REF_SOURCE_OHM}",
        "Cw_ref_in ref_in 0 {5f * wire * cscale}",
        f"Vfb_source fb_source 0 {pulse}",
        f"Rfb fb_source fb {REF_SOURCE_OHM}",
        "Cw_fb fb 0 {1f * wire * cscale}",
        "Xpfd ref_in fb up upb dn dnb clk_ref vdd 0 ulualf_pfd",
        f"Ibias vdd ibias_cp {ibias:.6e}",
        "Cw_ibias ibias_cp 0 {1f * wire * cscale}",
    ]
    for index, bit in enumerate(bits(32, 6)):
        lines += logic(f"code{index}", bit, vdd)
    lines += logic("en", 1, vdd)
    lines += [
        "Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 en ibias_cp vcp vref vdd 0 ulualf_cp",
        "Ehold vcp_copy 0 vref 0 1",
        "Rhold vcp_copy vcp 1",
        "Xlogic 0 vdd clk_ref logic_clk BUFx2_ASAP7_75t_R",
        junction.annotate("Nstrobe_n strobe clk_ref 0 0 nmos_lvt l=21n nfin=3"),
        junction.annotate("Nstrobe_p strobe clk_ref vdd vdd pmos_lvt l=21n nfin=3"),
    ]
    for net, load in (("up", 1), ("upb", 1), ("dn", 1), ("dnb", 1), ("vref", 2), ("vcp", 1), ("clk_ref", 1),
                      ("logic_clk", 1), ("strobe", 0.15)):
        lines.append(f"Cw_{net} {net} 0 {{{load}f * wire * cscale}}")
    lines += [
        ".options method=trap",
        ".control",
        "* Newton settles both flops half set, so the operating point comes from a transient (pfd bench)",
        "optran 0 0 0 10p 5n 0",
        f"tran 0.25p {PFD_STOP:.4g} 0 1p",
        "set wr_singlescale",
        "wrdata pfd.txt v(up) v(dn)",
        ".endc",
        ".end",
    ]
    _, cpu = corner.run("pfd", lines, fallback=lambda deck: with_optran(deck, "tran ", OPTRAN_FINE))
    time, waves = spice.read_wrdata(corner.folder / "pfd" / "pfd.txt", ["up", "dn"])
    spice.require_stop(time, PFD_STOP, "pfd")
    if max(waves["up"][0], waves["dn"][0]) > 0.1 * vdd:
        raise FitError("the detector did not start idle")
    width = overlap(time, waves["up"], waves["dn"], vdd / 2)
    return {"reset_delay_s": width}, cpu


# ---- cp enable ---------------------------------------------------------------------
ENABLE_AT = 2e-9
ENABLE_STOP = 60e-9
ENABLE_STEP = 20e-12
ENABLE_GRID = ((5e-9, 20e-12), (20e-9, 0.2e-9), (ENABLE_STOP, 1e-9))  # (until, spacing) after PUMP_EN


def enable_transient(time, vref, enable_at, grid=ENABLE_GRID):
    """VREF's move from just before ENABLE_AT, on GRID's times after it."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if time.ndim != 1 or time.shape != vref.shape or len(time) < 3:
        raise FitError("the enable run must give VREF on its own time points")
    _finite(time, vref)
    if np.any(np.diff(time) <= 0) or not time[0] < enable_at - 0.1e-9 or time[-1] < enable_at + grid[-1][0]:
        raise FitError("the enable run does not cover the time before and after PUMP_EN")
    after, begin = [0.0], 0.0
    for until, spacing in grid:
        count = max(1, int(round((until - begin) / spacing)))
        after.extend(np.linspace(begin, until, count + 1)[1:])
        begin = until
    after = np.array(after)
    before = np.interp(enable_at - 0.1e-9, time, vref)
    return {"after_s": after.tolist(), "vref_step_v": (np.interp(enable_at + after, time, vref) - before).tolist()}


def run_cp_enable(corner, ibias):
    """VREF from before PUMP_EN rises until it has settled, the detector idle and the pump at code 32.

    EN comes through the kit buffer and source resistance of the loop runs. UP and DN
    rest low, since the reset pulses of a loop in lock moved VREF's mean over each
    reference period by under 0.04 mV more (ss, schematic)."""
    vdd = corner.vdd
    lines = corner.includes("ulualf cp enable fit")
    lines += [
        "VDD vdd 0 {vdd}",
        f"Ibias vdd ibias_cp {ibias:.6e}",
        "Cw_ibias ibias_cp 0 {1f * wire * cscale}",
        f"Bpump pump_drive 0 V = {vdd / 2:.6g} * (1 + tanh((time - {ENABLE_AT:.6e}) / 5e-12))",
        f"Rpump pump_drive pump_source {SOURCE_OHM}",
        "Xpump_buffer 0 vdd pump_source en BUFx2_ASAP7_75t_R",
    ]
    for net in ("up", "dn"):
        lines += logic(f"{net}_in", 0, vdd)
        lines += [f"X{net}_buffer 0 vdd {net}_in {net} BUFx2_ASAP7_75t_R", f"X{net}b_buffer 0 vdd {net} {net}b"
                  " INVx1_ASAP7_75t_R"]
    for index, bit in enumerate(bits(32, 6)):
        lines += logic(f"code{index}", bit, vdd)
    lines += [
        "Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 en ibias_cp vcp vref vdd 0 ulualf_cp",
        "Ehold vcp_copy 0 vref 0 1",
        "Rhold vcp_copy vcp 1",
    ]
    for net, load in (("up", 1), ("upb", 1), ("dn", 1), ("dnb", 1), ("vref", 2), ("vcp", 1), ("en", 1)):
        lines.append(f"Cw_{net} {net} 0 {{{load}f * wire * cscale}}")
    lines += [
        ".options method=trap",
        ".control",
        f"tran 1p {ENABLE_AT + ENABLE_STOP:.4g} 0 {ENABLE_STEP:g}",
        "set wr_singlescale",
        "wrdata enable.txt v(vref)",
        ".endc",
        ".end",
    ]
    _, cpu = corner.run("cp_enable", lines, fallback=lambda deck: with_optran(deck, "tran ", OPTRAN_DC))
    time, waves = spice.read_wrdata(corner.folder / "cp_enable" / "enable.txt", ["vref"])
    spice.require_stop(time, ENABLE_AT + ENABLE_STOP, "cp_enable")
    return enable_transient(time, waves["vref"], ENABLE_AT), cpu


# ==============================================================================
#  Corner
# ==============================================================================

def log(message):
    print(message, file=sys.stderr, flush=True)


def fit_corner(header, cells, folder, vdd, rscale, cscale, corner_name, surface=True, enable=False):
    """Every block simulation of the model at one corner, and its fits.

    Without SURFACE the ring gives only its load on VCTRL, for a run whose oscillator
    is a straight line given by the caller. With ENABLE the cp also gives VREF's
    transient when the pump is enabled, for a held run that enables it once."""
    cells = [cells] if isinstance(cells, (str, pathlib.Path)) else list(cells)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in [header, *cells]:
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing")
    kitcells.write(folder / "kit_cells.spice")
    corner = Corner(header=pathlib.Path(header).resolve(), cells=[pathlib.Path(c).resolve() for c in cells],
                    folder=folder, vdd=float(vdd), rscale=float(rscale), cscale=float(cscale), name=corner_name)
    result = {"corner": corner_name, "vdd": float(vdd)}
    total = 0.0

    def part(name, runner, *args):
        nonlocal total
        value, cpu = runner(corner, *args)
        value["cpu_s"] = cpu
        total += cpu
        result[name] = value
        log(f"{name}: {cpu:.1f} s CPU")
        return value

    bias = part("bias", run_bias)
    cp = part("cp", run_cp, bias["ibias_cp_a"])
    band_dac = part("band_dac", run_band_dac)
    part("alf", run_alf, cp["vref_v"], bias["ibias_alf_a"], bias, band_dac["vband_v"][CIN_BAND])
    part("ring", run_ring if surface else run_ring_load, band_dac["vband_v"])
    part("pfd", run_pfd, bias["ibias_cp_a"])
    if enable:
        part("cp_enable", run_cp_enable, bias["ibias_cp_a"])
    result["cpu_s"] = total
    log(f"fits at {corner_name}: {total:.1f} s CPU")
    return result


def flatten(fits):
    """Every fitted parameter as (name, value): lists by index, ring points by band and share of VDD."""
    vdd = fits["vdd"]
    rows = [("vdd", vdd)]
    for part in ("bias", "cp", "band_dac", "alf", "ring", "pfd"):
        for key, value in fits[part].items():
            if key == "points":
                rows += [(f"ring.f_b{band:02d}_s{round(100 * vctrl / vdd):03d}_hz", f) for band, _, vctrl, f in value]
            elif key == "checks":
                for index, (band, vband, vctrl, f) in enumerate(value):
                    rows += [(f"ring.check{index}_band", band), (f"ring.check{index}_vband_v", vband),
                             (f"ring.check{index}_vctrl_v", vctrl), (f"ring.check{index}_hz", f),
                             (f"ring.check{index}_miss_hz", fits["ring"]["misses_hz"][index])]
            elif key == "misses_hz":
                continue
            elif key == "codes":
                for code, up, down in value:
                    rows += [(f"cp.i_up_code{code}_a", up), (f"cp.i_dn_code{code}_a", down)]
            elif key == "surface":
                rows.append(("ring.vc0_v", value["vc0_v"]))
                for label in ("vband_v",) + SURFACE_KEYS:
                    rows += [(f"ring.b{band:02d}_{label}", v) for band, v in enumerate(value[label])]
            elif key == "vband_v":
                rows += [(f"band_dac.vband_code{code:02d}_v", v) for code, v in enumerate(value)]
            else:
                rows.append((f"{part}.{key}", value))
    rows.append(("cpu_s", fits["cpu_s"]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Block fits of the loop model at one corner")
    parser.add_argument("--corner", help="run alone at this corner, with the blocks from ip/")
    parser.add_argument("--wire", type=float, help="wire-load factor in place of the corner's")
    args = parser.parse_args()
    try:
        if os.environ.get("SIGNOFF_DIR") and not args.corner:
            point = corners.from_environment()
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "fits"
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            cells = [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            name = args.corner or "tt"
            point = corners.corner(name)
            label = name if args.wire is None else f"{name}_wire{args.wire:g}"
            folder = BUILD / "fits" / label
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(corners.header(name, args.wire))
            cells = [ROOT / "ip" / f"ulualf_{block}.spice" for block in BLOCKS]
        fits = fit_corner(header, cells, folder, point["vdd"], point["rscale"], point["cscale"], point["name"])
    except (spice.SimulationFailed, measure.MeasurementError, FitError, FileNotFoundError, KeyError) as exc:
        log(f"error: {exc}")
        sys.exit(1)
    for name, value in flatten(fits):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

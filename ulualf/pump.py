# ==============================================================================
#  pump.py
#  Pump path in lock-equivalent timing and its reference spur
# ==============================================================================

import dataclasses
import pathlib

import numpy as np

from . import fits, kitcells, loop, measure, spice, trim

T            = loop.REFERENCE_PERIOD
F_REF        = loop.REFERENCE_HZ
FIRST_REF    = 1.0e-9
BREAK_GRID   = 5e-12  # a 10 ps grid moved the zero by 0.7 ps against a 2.5 ps one
BREAK_AFTER  = (160e-12, 80e-12)  # s of breakpoints after a rising and a falling edge
BREAK_GAP    = 0.3  # of the grid: no breakpoint this close to an edge's corner
MAX_STEP     = 40e-12
MARK         = T / 4  # charge windows open this far before a REF edge, with the pump idle
HARMONICS    = 8
KVCO_SPAN    = 0.015  # V each side of the lock voltage

# ---- zero-charge search ------------------------------------------------------
# A settling cycle at the first offset, then one measured cycle at each. The charge
# of a cycle is read as C1's charge less CP's, so that the share of the pulse still
# on CP at the window's ends does not count. A cycle after a change of 18 ps of
# offset then reads within 0.001 fC of the next one at that offset.
SEARCH_SHIFTS = (-12e-12, 0.0, 12e-12)
SEARCH_RETRIES = 2  # re-centred runs where the zero falls outside the points
SPUR_SETTLE   = 3
SPUR_CYCLES   = 4
PERIODIC_DB   = 3.0  # largest change of the worst sideband between the two halves of the spur run
SPUR_MAX      = -35  # dBc, the spur row's limit, against which the worse code is chosen

# Static inputs; the code bits CODE5 to CODE0 join them from the code of each run
STATIC = {"pump_en": 1, "enable": 1, "pre": 0, "pre_follow": 0, "pre_charge": 0, "vpre_pa": 0, "vpre_mid": 1,
          "vpre_pb": 0}
CODE_BITS = 6

# ---- trimmed codes -----------------------------------------------------------
# Each band where the search ends runs at VLO, VPA, VMID, VPB and VHI in one deck.
# A window from 0.5 to 2 ns read the counts within one count of a window from 1 to
# 4 ns (tt, bands 3 and 9).
TRIM_RATIOS  = (8, 16)
TRIM_PRESETS = ("vlo", "vpa", "vmid", "vpb", "vhi")
TRIM_STOP    = 2.0e-9
TRIM_SETTLE  = 0.5e-9

# Wire loads of the top level on the nets of the pump path
WIRES = {"ref_in": 5, "fb": 1, "up": 1, "upb": 1, "dn": 1, "dnb": 1, "vcp": 1, "vref": 2, "vctrl": 2,
         "ibias_cp": 1, "ibias_alf": 1, "vlo": 1, "vhi": 1, "vpre": 1, "vmid": 1, "vpa": 1, "vpb": 1,
         "clk_ref": 1, "cmp_hi": 1, "cmp_lo": 1}
PATH_BLOCKS = ("pfd", "cp", "alf", "bias", "vpre", "cmp")
IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "clk_ref": 0}  # detector outputs with REF low and both flops clear
PROBES = ("ref_in", "fb", "up", "dn", "vcp", "xalf.rc1", "xalf.sum", "vctrl")


class PumpError(measure.MeasurementError):
    pass


# ==============================================================================
#  Measurement
# ==============================================================================
def _record(time, **waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise PumpError("time must be a finite, strictly rising record of two points or more")
    found = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise PumpError(f"{name} is not a finite wave on the record's time points")
        found[name] = wave
    return time, found


def cycle_charges(time, across, vcp, c1, cp, marks):
    """Net charge of each span between consecutive MARKS that raises VCTRL.

    ACROSS is C1's voltage (rc1 minus sum) and VCP the pump output. The pump's
    charge lands on CP and then passes through RP into C1, so the charge of a span
    is C1's change less CP's, which holds whatever share of a pulse is in transit."""
    time, waves = _record(time, across=across, vcp=vcp)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or len(marks) < 2 or np.any(np.diff(marks) <= 0):
        raise PumpError("the marks must rise strictly, two or more")
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise PumpError("a mark lies outside the record")
    if not (c1 > 0 and cp > 0):
        raise PumpError("C1 and CP must be positive")
    held = c1 * np.interp(marks, time, waves["across"]) - cp * np.interp(marks, time, waves["vcp"])
    return np.diff(held)


def pin_offsets(time, ref, fb, level, rises):
    """FB minus REF at the detector's pins (positive when FB is late), one for each REF source edge in RISES."""
    time, waves = _record(time, ref=ref, fb=fb)
    ref_edges = measure.crossings(time, waves["ref"], level)
    fb_edges = measure.crossings(time, waves["fb"], level)
    offsets = []
    for rise in np.asarray(rises, dtype=float):
        near_ref = ref_edges[np.abs(ref_edges - rise) < T / 4]
        near_fb = fb_edges[np.abs(fb_edges - rise) < T / 4]
        if len(near_ref) != 1 or len(near_fb) != 1:
            raise PumpError(f"no single REF and FB edge at the detector near {rise * 1e9:.3f} ns")
        offsets.append(near_fb[0] - near_ref[0])
    return np.array(offsets)


def zero_charge(offsets, charges):
    """Offset at which the net charge of a cycle is zero, and the sign of the correction around it.

    The charge must rise with the offset (FB late raises VCTRL) from each point to
    the next and change sign between two neighbouring offsets. The zero is read
    there on the parabola through those two and the nearest third point, or on the
    line through the two where there are only two, because the charge grows a
    little faster than the offset. Returns the zero and the slope there (A)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise PumpError("two (offset, charge) points or more are needed, of equal length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("an offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise PumpError("the offsets must differ")
    if np.any(np.diff(charges) <= 0):
        raise PumpError("the net charge does not rise as FB comes later: wrong sign")
    index = np.nonzero((charges[:-1] <= 0) & (charges[1:] > 0))[0]
    if len(index) == 0:
        raise PumpError(f"the charges run from {charges[0] * 1e15:.3g} to {charges[-1] * 1e15:.3g} fC without"
                        " changing sign, so the zero is not bracketed")
    k = int(index[0])
    low, high = offsets[k], offsets[k + 1]
    slope = (charges[k + 1] - charges[k]) / (high - low)
    zero = low - charges[k] / slope
    if len(offsets) > 2:
        third = k - 1 if k + 2 >= len(offsets) or (k >= 1 and low - offsets[k - 1] < offsets[k + 2] - high) else k + 2
        chosen = sorted([k, k + 1, third])
        # In picoseconds and femtocoulombs, so that the parabola is well scaled
        curve = np.polynomial.Polynomial.fit(offsets[chosen] * 1e12, charges[chosen] * 1e15, 2).convert()
        roots = [r.real for r in curve.roots() if abs(r.imag) < 1e-9 and low * 1e12 <= r.real <= high * 1e12]
        if len(roots) == 1 and curve.deriv()(roots[0]) > 0:
            zero, slope = roots[0] * 1e-12, curve.deriv()(roots[0]) * 1e-3
    return float(zero), float(slope)


def harmonics(time, value, start, cycles, count=HARMONICS, period=T):
    """Amplitudes of the first COUNT harmonics of 1 / PERIOD over CYCLES whole periods from START.

    The line through the value at both ends of the window is taken off first, which
    removes a steady drift and leaves a periodic wave untouched."""
    time, waves = _record(time, value=value)
    if cycles < 1 or count < 1:
        raise PumpError("a whole period and one harmonic at least")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise PumpError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, waves["value"])
    v = v - (v[0] + (v[-1] - v[0]) * (t - start) / (stop - start))
    k = np.arange(1, count + 1)[:, None]
    phasors = np.trapezoid(v[None, :] * np.exp(-2j * np.pi * k * t[None, :] / period), t, axis=1)
    return 2 * np.abs(phasors) / (stop - start), float(np.ptp(v))


def sidebands_dbc(amplitudes, kvco, reference=F_REF):
    """Narrow-band FM sideband of each ripple harmonic: 20 log10(KVCO A_k / (2 k f_ref))."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0 or not np.all(np.isfinite(amplitudes)):
        raise PumpError("the ripple amplitudes must be a finite list")
    if np.any(amplitudes <= 0):
        raise PumpError("a ripple amplitude is not positive")
    if not (kvco > 0 and reference > 0):
        raise PumpError("KVCO and the reference frequency must be positive")
    k = np.arange(1, len(amplitudes) + 1)
    return 20 * np.log10(kvco * amplitudes / (2 * k * reference))


def worst_sideband(dbc):
    """(largest sideband in dBc, its harmonic counted from 1)."""
    dbc = np.asarray(dbc, dtype=float)
    if dbc.ndim != 1 or len(dbc) == 0 or not np.all(np.isfinite(dbc)):
        raise PumpError("the sidebands must be a finite list")
    index = int(np.argmax(dbc))
    return float(dbc[index]), index + 1


# ==============================================================================
#  Deck
# ==============================================================================
def breakpoints(edges, grid=BREAK_GRID, after=BREAK_AFTER):
    """Times on multiples of GRID for AFTER each source edge in EDGES (rising, falling).

    EDGES maps "rise" and "fall" to the times where a 30 ps source edge starts. No
    time is kept within BREAK_GAP x GRID of an edge's corner, because ngspice cuts
    its step to a tenth of the spacing after every breakpoint. The grid is shared
    by every source, for the same reason."""
    corners, times = [], []
    for kind, span in zip(("rise", "fall"), after):
        for start in np.asarray(edges.get(kind, []), dtype=float):
            corners += [start, start + loop.REF_EDGE]
            times.append(np.arange(np.ceil(start / grid), np.floor((start + span) / grid) + 1) * grid)
    if not times:
        raise ValueError("no source edge to set breakpoints after")
    corners = np.array(corners)
    times = np.unique(np.round(np.concatenate(times), 15))
    gap = np.min(np.abs(times[:, None] - corners[None, :]), axis=1)
    return times[gap >= BREAK_GAP * grid]


def pulse_source(name, node, rises, high, vdd, inverted=False, breaks=()):
    """PWL pulses of HIGH seconds from each of RISES, with 30 ps linear edges.

    BREAKS adds points on the wave as it is, which set breakpoints where ngspice
    cuts its step. Steps of 10 ps or more across an edge stopped the deck with a
    time step too small. The span between edges runs at MAX_STEP."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if len(rises) == 0:
        raise ValueError(f"{name} holds no pulse")
    if np.any(np.diff(rises) < high + 2 * loop.REF_EDGE):
        raise ValueError(f"the pulses of {name} overlap")
    if rises[0] <= loop.REF_EDGE:
        raise ValueError(f"the first pulse of {name} rises at time zero, where the source must be low")
    low, top = (vdd, 0.0) if inverted else (0.0, vdd)
    corners = [(0.0, low)]
    for rise in rises:
        corners += [(rise, low), (rise + loop.REF_EDGE, top), (rise + high, top), (rise + high + loop.REF_EDGE, low)]
    times, levels = np.array(corners).T
    extra = np.asarray(breaks, dtype=float)
    extra = extra[extra > 0]
    points = np.unique(np.concatenate([times, extra]))
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(points, np.interp(points, times, levels)))
    return f"V{name} {node} 0 PWL({text})"


@dataclasses.dataclass
class Timing:
    """REF rises each period from FIRST_REF; FB's source rises SHIFTS[k] after REF's in cycle k."""

    shifts: list

    @property
    def cycles(self):
        return len(self.shifts)

    def ref_rises(self):
        return FIRST_REF + T * np.arange(self.cycles)

    def fb_rises(self):
        return self.ref_rises() + np.asarray(self.shifts, dtype=float)

    def marks(self):
        """Idle times before each REF edge and after the last cycle."""
        return FIRST_REF - MARK + T * np.arange(self.cycles + 1)

    def stop(self):
        return self.marks()[-1]

    def edges(self):
        """Where the edges of both sources start, rising and falling."""
        rises = np.concatenate([self.ref_rises(), self.fb_rises()])
        return {"rise": rises, "fall": rises + T / 2}


def static_levels(code):
    """Levels of the static inputs with the pump at CODE."""
    if not (isinstance(code, int) and trim.CODE_MIN <= code <= trim.CODE_MAX):
        raise PumpError(f"code {code!r} lies outside the trim's {trim.CODE_MIN} to {trim.CODE_MAX}")
    return {f"code{bit}": (code >> bit) & 1 for bit in reversed(range(CODE_BITS))} | STATIC


def static_lines(code):
    lines = []
    for net, level in static_levels(code).items():
        lines += [f"V{net} {net}_source 0 {{{level} * vdd}}", f"R{net} {net}_source {net} {loop.CODE_SOURCE_OHM}",
                  f"Cw_{net} {net} 0 {{1f * wire * cscale}}"]
    return lines


def detector_lines(pfd="ulualf_pfd", suffix=""):
    return [f"Rref{suffix} ref_source ref_in{suffix} {loop.REF_SOURCE_OHM}",
            f"Xfb_driver{suffix} 0 vdd fb_source fb{suffix} INVx1_ASAP7_75t_R",
            f"xpfd{suffix} ref_in{suffix} fb{suffix} up{suffix} upb{suffix} dn{suffix} dnb{suffix} clk_ref{suffix} vdd 0"
            f" {pfd}"]


def path_lines(ring_cin, suffix="", cells=None, held=False):
    """The pfd, cp, alf, bias, vpre and cmp of one pump path, wired and loaded as in the top level.

    REF comes from ref_source through 200 Ohm and FB from fb_source through a kit
    inverter, whose output stage is about that of the divider. The ring's gate load
    on VCTRL is its measured input capacitance RING_CIN. CELLS maps a block to the
    subcircuit of this copy, and SUFFIX names its nets. HELD leaves out the
    detector and its drivers and holds the pump's switch inputs and CLK_REF at
    their idle levels."""
    cells = {block: f"ulualf_{block}" for block in PATH_BLOCKS} | (cells or {})

    def n(net):
        return f"{net}{suffix}"

    if held:
        detector = [f"V{net}_held{suffix} {n(net)} 0 {{{level} * vdd}}" for net, level in IDLE.items()]
    else:
        detector = detector_lines(cells["pfd"], suffix)
    return detector + [
        f"xcp{suffix} {n('up')} {n('upb')} {n('dn')} {n('dnb')} code5 code4 code3 code2 code1 code0 pump_en"
        f" {n('ibias_cp')} {n('vcp')} {n('vref')} vdd 0 {cells['cp']}",
        f"xalf{suffix} {n('vcp')} {n('vref')} {n('vpre')} pre_follow pre_charge {n('ibias_alf')} {n('vctrl')} vdd 0"
        f" {cells['alf']}",
        f"xbias{suffix} enable pre {n('ibias_cp')} {n('ibias_alf')} {n('vlo')} {n('vmid')} {n('vhi')} {n('vpa')}"
        f" {n('vpb')} vdd 0 {cells['bias']}",
        f"xvpre{suffix} {n('vpa')} {n('vmid')} {n('vpb')} vpre_pa vpre_mid vpre_pb {n('vpre')} vdd 0 {cells['vpre']}",
        f"xcmp{suffix} {n('vctrl')} {n('vlo')} {n('vhi')} {n('clk_ref')} {n('cmp_hi')} {n('cmp_lo')} vdd 0"
        f" {cells['cmp']}",
        f"Cring{suffix} {n('vctrl')} 0 {ring_cin:.6e}",
        *[f"Cw_{net}{suffix} {n(net)} 0 {{{load}f * wire * cscale}}" for net, load in WIRES.items()
          if not (held and net in ("ref_in", "fb"))],
    ]


@dataclasses.dataclass
class Path:
    """One pump path at a corner: where its decks run and what they hold."""

    corner: fits.Corner
    vstart: float
    ring_cin: float
    code: int = trim.CODE_RESET
    cells: dict = dataclasses.field(default_factory=dict)
    extra_includes: list = dataclasses.field(default_factory=list)
    label: str = ""

    def includes(self, title):
        return self.corner.includes(title) + [f".include {path}" for path in self.extra_includes]


def nodeset_lines(state):
    values = [f"v({node})={value:.9g}" for node, value in state.items() if node != "hold"]
    return [".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]


def idle_logic(corner, state):
    """Every node of the detector, the cmp and their drivers at DC, the detector's flops clear.

    Newton settles both detector flops and the cmp's output latches half set. A
    latch left there resolves in the transient's first 0.5 ns and stopped the run
    with a time step too small (ss), and with some mismatch draws at ff the
    operating point failed. The state therefore comes from a transient from zero
    as in the pfd bench, with the cmp's inputs held at the balance STATE."""
    held = {"vctrl": state["vctrl"], "vlo": state["vlo"], "vhi": state["vhi"]}
    lines = corner.includes("ulualf pump path idle logic")
    lines += ["VDD vdd 0 {vdd}", "Vref_source ref_source 0 0", f"Vfb_source fb_source 0 {corner.vdd:.6g}"]
    lines += [f"V{net}_held {net} 0 {value:.9g}" for net, value in held.items()]
    lines += detector_lines()
    lines += ["xcmp vctrl vlo vhi clk_ref cmp_hi cmp_lo vdd 0 ulualf_cmp"]
    lines += [f"Cw_{net} {net} 0 {{{WIRES[net]}f * wire * cscale}}"
              for net in ("ref_in", "fb", "cmp_hi", "cmp_lo", *IDLE)]
    lines += [".options rshunt=1e12", ".control", "optran 0 0 0 10p 5n 0", "op",
              "set wr_vecnames", "set wr_singlescale", "wrdata state.txt all", ".endc", ".end"]
    _, cpu = corner.run("idle_logic", lines)
    found = loop.node_voltages(corner.folder / "idle_logic" / "state.txt")
    for net, level in IDLE.items():
        if net not in found or abs(found[net] - level * corner.vdd) > 0.1 * corner.vdd:
            raise PumpError(f"the detector's operating point is not idle at {net}")
    for net in ("cmp_hi", "cmp_lo"):
        if net not in found or 0.1 * corner.vdd < found[net] < 0.9 * corner.vdd:
            raise PumpError(f"the cmp's latch is not decided at {net}")
    return {node: value for node, value in found.items() if node not in held and node not in ("vdd", "ref_source", "fb_source")}, cpu


def balance(path, guess=None):
    """Every node's voltage at DC with VCTRL near VSTART and the op-amp at its own balance.

    The integrator has no DC point of its own. Here a 0 V source from VCTRL to VCP
    closes it, so that the summing node settles where the op-amp holds it, offset
    included. The first operating point sets the source so that VCTRL lands at
    VSTART, the second is the state. The detector is left out and the pump's switch
    inputs are held idle, so that no flop state moves the balance. This deck is not
    the measured one: its only use is the start state of the transient. A GUESS
    (the balance of a like path, and its hold) is Newton's first guess and spares
    the first operating point."""
    name = f"balance{path.label}"
    lines = path.includes(f"ulualf pump path balance {path.label}".rstrip())
    lines += ["VDD vdd 0 {vdd}"]
    lines += static_lines(path.code)
    lines += path_lines(path.ring_cin, cells=path.cells, held=True)
    if guess:
        lines += nodeset_lines(guess)
        lines += [f"Vhold vctrl vcp {guess['hold']:.9g}", ".options rshunt=1e12", ".control", "op"]
    else:
        lines += ["Vhold vctrl vcp 0", ".options rshunt=1e12", ".control", "op",
                  f"let hold = {path.vstart:.6f} - v(vcp)", "alter vhold dc = hold", "op"]
    lines += ["set wr_vecnames", "set wr_singlescale", "wrdata state.txt all", ".endc", ".end"]
    _, cpu = path.corner.run(name, lines)
    state = loop.node_voltages(path.corner.folder / name / "state.txt")
    for node in ("xalf.rc1", "xalf.sum", "vctrl", "vcp"):
        if node not in state:
            raise spice.SimulationFailed(f"the balance run holds no voltage at {node}", cpu)
    state["hold"] = state["vctrl"] - state["vcp"]
    return state, cpu


def tighter_charge(lines):
    """The run's options with a charge tolerance a hundredth of ngspice's default.

    At ss with doubled wire loads the search run stalled with a time step of 5e-23 s
    a few cycles in; with the tighter tolerance it runs through."""
    return [line + " chgtol=1e-16" if line.startswith(".options method=trap") else line for line in lines]


def transient(path, name, timing, state, logic):
    """The pump path run with REF and FB as TIMING gives, from the balance STATE.

    C1's nodes and VCTRL start at the balance by .ic, and every other node takes its
    balance voltage, or that of the idle LOGIC, as Newton's first guess. The first
    cycle only settles, and the run checks that the detector is idle before every
    later one."""
    vdd = path.corner.vdd
    breaks = breakpoints(timing.edges())
    lines = path.includes(f"ulualf pump path {name}")
    lines += ["VDD vdd 0 {vdd}",
              pulse_source("ref", "ref_source", timing.ref_rises(), T / 2, vdd, breaks=breaks),
              pulse_source("fb", "fb_source", timing.fb_rises(), T / 2, vdd, inverted=True, breaks=breaks)]
    lines += static_lines(path.code)
    lines += path_lines(path.ring_cin, cells=path.cells)
    lines += nodeset_lines(state | logic)
    lines.append(".ic " + " ".join(f"v({node})={state[node]:.9g}" for node in ("xalf.rc1", "xalf.sum", "vctrl")))
    lines += [".options method=trap rshunt=1e12", ".control",
              f"tran 1p {timing.stop():.6e} 0 {MAX_STEP:g}",
              "let c1 = @c.xalf.c1[capacitance]", "let cp = @c.xalf.cp[capacitance]", "print c1 cp",
              "set wr_singlescale", "wrdata waves.txt " + " ".join(f"v({probe})" for probe in PROBES),
              ".endc", ".end"]
    found, cpu = path.corner.run(name, lines, fallback=tighter_charge)
    c1, cp = fits.require(found, ["c1", "cp"], f"the {name} run")
    time, waves = spice.read_wrdata(path.corner.folder / name / "waves.txt", PROBES)
    spice.require_stop(time, timing.stop(), name)
    idle = timing.marks()[1:]
    if np.max(np.interp(idle, time, waves["up"])) > 0.1 * vdd or np.max(np.interp(idle, time, waves["dn"])) > 0.1 * vdd:
        raise PumpError(f"the detector of {name} was not idle between cycles")
    return time, waves, {"c1": c1, "cp": cp}, cpu


def charges_of(time, waves, passives, timing):
    across = waves["xalf.rc1"] - waves["xalf.sum"]
    return cycle_charges(time, across, waves["vcp"], passives["c1"], passives["cp"], timing.marks())


def search_points(path, name, shifts, state, logic):
    """Pin offsets and net charges of one cycle at each source shift in SHIFTS, after a settling cycle at the first.

    Also returns the charge of the settling cycle and the delay of FB's path less
    REF's from the sources to the pins."""
    timing = Timing(shifts=[shifts[0], *shifts])
    time, waves, passives, cpu = transient(path, name, timing, state, logic)
    charges = charges_of(time, waves, passives, timing)
    offsets = pin_offsets(time, waves["ref_in"], waves["fb"], path.corner.vdd / 2, timing.ref_rises())
    return {"offsets": offsets[1:], "charges": charges[1:], "settling": float(charges[0]),
            "delay": float(np.mean(offsets - np.asarray(timing.shifts))), "cpu": cpu}


def search(path, name, shifts, state, logic, log=None):
    """The zero-charge offset at the pins, and the source shift that gives it.

    Where the zero falls outside the points, the run is repeated about the zero
    of the line through them, with the same spacing, up to SEARCH_RETRIES times.
    The charge grows a little faster than the offset, so a zero just outside the
    points (seen at ss with wire = 2) can need a second retry."""
    found = search_points(path, name, shifts, state, logic)
    cpu = 0.0
    for attempt in range(SEARCH_RETRIES + 1):
        if log:
            log(f"{name} try {attempt + 1}, offset (ps), charge (fC): " + "; ".join(
                f"{o * 1e12:.2f} {q * 1e15:.4f}" for o, q in zip(found["offsets"], found["charges"])))
        try:
            zero, slope = zero_charge(found["offsets"], found["charges"])
            break
        except PumpError as exc:
            if "bracketed" not in str(exc) or attempt == SEARCH_RETRIES:
                raise
        slope = float(np.polyfit(found["offsets"], found["charges"], 1)[0])
        guess = float(np.mean(found["offsets"]) - np.mean(found["charges"]) / slope) - found["delay"]
        centre = float(np.mean(shifts))
        cpu += found["cpu"]
        found = search_points(path, f"{name}_again{attempt + 1}", [guess + shift - centre for shift in shifts],
                              state, logic)
    found["cpu"] += cpu
    return dict(found, zero=zero, slope=slope, shift=zero - found["delay"])


# ==============================================================================
#  Rings and trimmed codes
# ==============================================================================
def band_voltage(corner, band):
    """VBAND of BAND at DC, FAST low, the held ring as its load."""
    inputs = [f"Vband{index} band{index}_in 0 {((band >> index) & 1) * corner.vdd:.6g}" for index in range(4)]
    lines = fits.band_dac_deck(corner, f"ulualf pump bench band {band}", inputs, fast=0)
    lines += [".control", "op", "let vband_v = v(vband)", "print vband_v", ".endc", ".end"]
    found, cpu = corner.run("band", lines)
    vband, = fits.require(found, ["vband_v"], "the band run")
    return vband, cpu


def free_rings(corner, name, bands, stop):
    """Free-running rings, each with its outbuf and loads, on a band_dac of its own for each band.

    BANDS maps a band to the VCTRL of each of its rings. The rings start from their
    .ic phases, which the operating point holds, so that each VBAND starts at its DC
    level. Returns the time, P0 - N0 of each ring in order, the VBAND of each band
    and the CPU."""
    vdd = corner.vdd
    lines = corner.includes(f"ulualf pump bench free-running rings, {name}")
    lines += ["VDD vdd 0 {vdd}"]
    lines += fits.logic("fast", 0, vdd)
    index = 0
    for band, vctrls in bands.items():
        bits = [f"band{bit}_{band}" for bit in range(4)]
        for bit, net in enumerate(bits):
            lines += fits.logic(net, (band >> bit) & 1, vdd)
        lines += [f"Xdac{band} {' '.join(reversed(bits))} fast vband{band} vdd 0 ulualf_band_dac",
                  f"Cw_vband{band} vband{band} 0 {{2f * wire * cscale}}"]
        for vctrl in vctrls:
            lines += fits.ring_instance(index, vctrl, vband=f"vband{band}")
            lines.append(fits.start_state(index, vdd))
            index += 1
    step = loop.MAX_STEP.get(corner.name, fits.RING_STEP_CAP)
    lines += [".options method=trap rshunt=1e9", ".control", f"tran {step / 4:.4g} {stop:.6e} 0 {step:.4g}",
              "set wr_singlescale",
              "wrdata rings.txt " + " ".join(f"v(p0_{k})-v(n0_{k})" for k in range(index))
              + "".join(f" v(vband{band})" for band in bands),
              ".endc", ".end"]
    _, cpu = corner.run(name, lines)
    names = [str(k) for k in range(index)] + [f"vband{band}" for band in bands]
    time, waves = spice.read_wrdata(corner.folder / name / "rings.txt", names)
    spice.require_stop(time, stop, name)
    return time, [waves[str(k)] for k in range(index)], {band: waves[f"vband{band}"] for band in bands}, cpu


def ring_frequencies(corner, name, bands, stop=TRIM_STOP, settle=TRIM_SETTLE):
    """{(band, volts): Hz} of free-running rings at each VCTRL of BANDS ({band: [volts]}), one deck."""
    bands = {band: list(dict.fromkeys(volts)) for band, volts in bands.items()}
    time, waves, vband, cpu = free_rings(corner, name, bands, stop)
    placed = [(band, volts) for band, voltages in bands.items() for volts in voltages]
    found = {key: fits.ring_frequency_of(time, wave, settle) for key, wave in zip(placed, waves)}
    return found, {band: float(np.mean(wave)) for band, wave in vband.items()}, cpu


def lookup(frequencies):
    """FREQUENCY_OF(band, volts) over the ring runs in FREQUENCIES; a point that was not run fails."""
    def frequency_of(band, volts):
        if (band, volts) not in frequencies:
            raise PumpError(f"no ring run in band {band} at {volts:.4f} V")
        return frequencies[(band, volts)]
    return frequency_of


def trim_bands(lock):
    """{N: band where the band search ends} of TRIM_RATIOS, from the lock point of the bench."""
    points = {16: lock.get("band"), 8: (lock.get("n8") or {}).get("band")}
    for n, band in points.items():
        if not (isinstance(band, int) and 0 <= band <= 15):
            raise PumpError(f"the lock point holds no band at N = {n} (found {band!r})")
    return points


@dataclasses.dataclass(frozen=True)
class TrimmedCodes:
    low: int
    high: int
    counts: dict     # {N: {preset: count}}
    trims: dict      # {"n8_lock": Trim, "n8_vlo": ..., "n16_vhi": ...}


def trimmed_codes(frequency_of, presets, bands):
    """The lowest and the highest code that the trim leaves, from FREQUENCY_OF(band, volts).

    For each N in BANDS ({N: band}) the counts at VPA, VMID and VPB give the code of
    the calibration's own lock at 128 N and of a lock forced to VLO and to VHI, each
    on the half that holds it. The band search ends only where 128 N lies between
    the counts at VLO and VHI, so a band that does not hold it fails rather than
    give a code."""
    if sorted(bands) != sorted(TRIM_RATIOS):
        raise PumpError(f"the codes need the bands at N = {' and '.join(map(str, TRIM_RATIOS))}, not {sorted(bands)}")
    missing = [name for name in TRIM_PRESETS if name not in presets]
    if missing:
        raise PumpError(f"the preset voltages lack {', '.join(missing)}")
    counts, trims = {}, {}
    for n in TRIM_RATIOS:
        def ring(volts, band=bands[n]):
            return frequency_of(band, volts)

        found, codes = trim.codes_at_locks(ring, presets, n, {"lock": None, "vlo": presets["vlo"],
                                                              "vhi": presets["vhi"]})
        found |= {edge: trim.count(float(ring(presets[edge]))) for edge in ("vlo", "vhi")}
        target = trim.WINDOW_CYCLES * n
        if not found["vlo"] <= target <= found["vhi"]:
            raise PumpError(f"band {bands[n]} counts {found['vlo']} at VLO and {found['vhi']} at VHI, which do not"
                            f" hold 128 N = {target} at N = {n}: the lock point there is stale")
        counts[n] = found
        trims |= {f"n{n}_{label}": value for label, value in codes.items()}
    low, high = trim.lowest_and_highest(trims)
    return TrimmedCodes(low, high, counts, trims)


def trim_figures(codes, bands, figure, log):
    log("trimmed codes (N, lock, half, COUNT_DELTA, code): " + "; ".join(
        f"{label.split('_')[0][1:]} {label.split('_')[1]} {'upper' if found.upper else 'lower'} {found.delta}"
        f" {found.code}" for label, found in codes.trims.items()))
    for n, found in codes.counts.items():
        figure(f"band_n{n}", bands[n], "d")
        for name in TRIM_PRESETS:
            figure(f"count_n{n}_{name}", found[name], "d")
    for label, found in codes.trims.items():
        figure(f"code_{label}", found.code, "d")
    figure("code_low", codes.low, "d")
    figure("code_high", codes.high, "d")


def find_codes(corner, lock, log, figure, extra=None):
    """The codes that the trim leaves at the corner, from the bias block's presets and one ring deck.

    EXTRA ({band: [volts]}) adds rings of the bench's own to the deck. Returns the
    TrimmedCodes, the frequency of every ring run, and the CPU."""
    bands = trim_bands(lock)
    bias, bias_cpu = fits.run_bias(corner)
    presets = {name: bias[name] for name in TRIM_PRESETS}
    voltages = {band: [] for band in sorted(set(bands.values()))}
    for band in bands.values():
        voltages[band] += [presets[name] for name in TRIM_PRESETS]
    for band, volts in (extra or {}).items():
        voltages.setdefault(band, []).extend(volts)
    frequencies, vband, ring_cpu = ring_frequencies(corner, "trim_rings", voltages)
    log("presets (V): " + ", ".join(f"{name.upper()} {presets[name]:.4f}" for name in TRIM_PRESETS))
    for band, volts in voltages.items():
        log(f"band {band}, VBAND {vband[band]:.4f} V (VCTRL V, GHz): "
            + ", ".join(f"{v:.4f} {frequencies[(band, v)] / 1e9:.5f}" for v in dict.fromkeys(volts)))
    codes = trimmed_codes(lookup(frequencies), presets, bands)
    trim_figures(codes, bands, figure, log)
    return codes, frequencies, bias_cpu + ring_cpu


# ==============================================================================
#  Corner set-up
# ==============================================================================
def corner_of(setup, folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kitcells.write(folder / "kit_cells.spice")
    return fits.Corner(header=pathlib.Path(setup.header).resolve(),
                       cells=[pathlib.Path(c).resolve() for c in setup.cells], folder=folder,
                       vdd=setup.vdd, rscale=1.0, cscale=setup.cscale, name=setup.corner)


def ring_load(corner, lock):
    """The ring's gate load on VCTRL at the lock point, from its .ac input current.

    A capacitor stands for it, because a running ring would hold the whole run at the
    ring's time step for a load whose own ripple lies far above the reference harmonics."""
    vband, cpu = band_voltage(corner, lock["band"])
    setup = loop.Setup(header=corner.header, cells=corner.cells, folder=corner.folder, vdd=corner.vdd)
    cin, spent = loop.ring_input_capacitance(setup, lock["vctrl"], vband)
    return cin, vband, cpu + spent


# ==============================================================================
#  Bench
# ==============================================================================
def spur_at(path, state, logic, log):
    """Zero-charge search and spur run of PATH; returns the search, the spur run's waves and the CPU."""
    name = f"code{path.code}"
    found = search(path, f"search_{name}", SEARCH_SHIFTS, state, logic, log)
    log(f"code {path.code}, offset (ps), charge (fC): " + "; ".join(
        f"{o * 1e12:.2f} {q * 1e15:.4f}" for o, q in zip(found["offsets"], found["charges"]))
        + f"; settling cycle {found['settling'] * 1e15:.4f} fC")
    timing = Timing(shifts=[found["shift"]] * (SPUR_SETTLE + SPUR_CYCLES))
    time, waves, passives, cpu = transient(path, f"spur_{name}", timing, state, logic)
    return found, timing, time, waves, passives, found["cpu"] + cpu


def spur_figures(corner, kvco, found, timing, time, waves, passives):
    """Sidebands, ripple and the spur run's residual at one code."""
    start = timing.marks()[SPUR_SETTLE]
    amplitudes, ripple = harmonics(time, waves["vctrl"], start, SPUR_CYCLES)
    dbc = sidebands_dbc(amplitudes, kvco)
    spur, worst = worst_sideband(dbc)
    half = SPUR_CYCLES // 2
    halves = [worst_sideband(sidebands_dbc(harmonics(time, waves["vctrl"], start + k * half * T, half)[0], kvco))[0]
              for k in range(2)]
    residual = charges_of(time, waves, passives, timing)[SPUR_SETTLE:]
    offsets = pin_offsets(time, waves["ref_in"], waves["fb"], corner.vdd / 2, timing.ref_rises())
    return {"spur": spur, "harmonic": worst, "dbc": dbc, "amplitudes": amplitudes, "ripple": ripple,
            "halves": halves, "residual": residual, "offsets": offsets, "found": found}


def code_figures(result, suffix, figure):
    found = result["found"]
    figure(f"spur_harmonic{suffix}", result["harmonic"], "d")
    figure(f"ripple_mv{suffix}", result["ripple"] * 1e3, ".4g")
    figure(f"zero_charge_offset_ps{suffix}", found["zero"] * 1e12, ".4g")
    figure(f"charge_slope_ua{suffix}", found["slope"] * 1e6, ".4g")
    figure(f"spur_run_offset_ps{suffix}", float(np.mean(result["offsets"])) * 1e12, ".4g")
    figure(f"spur_run_charge_fc{suffix}", float(np.mean(result["residual"])) * 1e15, ".4g")
    figure(f"spur_run_error_ps{suffix}", float(np.mean(result["residual"])) / found["slope"] * 1e12, ".3g")
    figure(f"periodic_spread_db{suffix}", abs(result["halves"][0] - result["halves"][1]), ".3g")


def worse_spur(spurs):
    """(label, dBc) of the worse of SPURS ({label: dBc}), nearer to or further past the row's limit."""
    return measure.worst_of(spurs, high=SPUR_MAX)


def bench(setup, lock, log, figure, cpu_seconds):
    began = cpu_seconds()
    corner = corner_of(setup, pathlib.Path(setup.folder) / "pump")

    # Trimmed codes and the ring's gain at the lock point, one ring deck
    span = (lock["vctrl"] - KVCO_SPAN, lock["vctrl"] + KVCO_SPAN)
    codes, frequencies, ring_cpu = find_codes(corner, lock, log, figure, extra={lock["band"]: list(span)})
    low, high = (frequencies[(lock["band"], volts)] for volts in span)
    kvco = (high - low) / (span[1] - span[0])
    if not kvco > 0:
        raise PumpError("the ring's frequency does not rise with VCTRL")
    cin, vband, load_cpu = ring_load(corner, lock)
    log(f"ring in band {lock['band']}: {low / 1e9:.4f} and {high / 1e9:.4f} GHz at {span[0]:.3f} and {span[1]:.3f} V,"
        f" VBAND {vband:.4f} V, load on VCTRL {cin * 1e15:.2f} fF")

    # Zero-charge offset and spur at the lowest and the highest code
    results, spent = {}, {}
    logic = None
    for label, code in (("low", codes.low), ("high", codes.high)):
        if code in (result["code"] for result in results.values()):
            results[label] = next(result for result in results.values() if result["code"] == code)
            continue
        path = Path(corner=corner, vstart=lock["vctrl"], ring_cin=cin, code=code)
        state, balance_cpu = balance(path)
        if logic is None:
            logic, spent["idle logic"] = idle_logic(corner, state)
        found, timing, time, waves, passives, run_cpu = spur_at(path, state, logic, log)
        spent[f"balance at code {code}"] = balance_cpu
        spent[f"search and spur run at code {code}"] = run_cpu
        results[label] = spur_figures(corner, kvco, found, timing, time, waves, passives) | {"code": code}
        result = results[label]
        log(f"spur run at code {code}: offsets {', '.join(f'{o * 1e12:.2f}' for o in result['offsets'])} ps, charge"
            f" of the measured cycles {', '.join(f'{q * 1e15:.4f}' for q in result['residual'])} fC, worst sideband"
            f" of each half {result['halves'][0]:.2f} and {result['halves'][1]:.2f} dBc")
    log(f"CPU (s): rings and bias {ring_cpu:.1f}, ring load {load_cpu:.1f}, "
        + ", ".join(f"{name} {cpu:.1f}" for name, cpu in spent.items()))

    # The worse code gives the row
    worse, spur = worse_spur({label: result["spur"] for label, result in results.items()})
    row = results[worse]
    for label, result in results.items():
        figure(f"spur_dbc_code_{label}", result["spur"], ".4g")
        code_figures(result, f"_code_{label}", figure)
    figure("spur_dbc", spur, ".4g")
    figure("spur_code", row["code"], "d")
    code_figures(row, "", figure)
    for k, value in enumerate(row["dbc"], start=1):
        figure(f"spur_h{k}_dbc", value, ".4g")
        figure(f"ripple_h{k}_uv", row["amplitudes"][k - 1] * 1e6, ".4g")
    figure("kvco_ghz_per_v", kvco / 1e9, ".4g")
    figure("ring_cin_ff", cin * 1e15, ".4g")
    figure("vband_v", vband, ".4f")
    figure("cpu_s", cpu_seconds() - began, ".4g")
    unsettled = [f"code {result['code']} ({abs(result['halves'][0] - result['halves'][1]):.2f} dB)"
                 for result in results.values() if abs(result["halves"][0] - result["halves"][1]) > PERIODIC_DB]
    if unsettled:
        raise PumpError(f"the worst sideband moves by more than {PERIODIC_DB:g} dB between the halves of the spur run"
                        f" at {', '.join(unsettled)}, so the ripple is not yet periodic")

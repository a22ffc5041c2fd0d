# ==============================================================================
#  loop.py
#  Closed-loop decks of the whole PLL and their runs
# ==============================================================================

import dataclasses
import pathlib
import re

import numpy as np

from . import kitcells, measure, spice
from .corners import BUILD, ROOT

BLOCKS = ("pfd", "cp", "alf", "ring", "band_dac", "outbuf", "div", "cmp", "bias", "vpre")
REFERENCE_HZ = 312.5e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
REF_EDGE = 30e-12
REF_SOURCE_OHM = 200
CODE_SOURCE_OHM = 1000
# Maximum time step, about 50 points a cycle at 5 GHz. The step is kept off a
# whole fraction of the 200 ps period: at exactly 4 ps the transistor ring locked
# to the time grid and the phase error fell in 4 ps stairs. At ff a 4 ps step
# stalls at single points (time step too small); 2.95 ps ran the whole loop bench
# there but took 44.9 minutes, so ff takes 3.3 ps (60.6 points a period).
MAX_STEP = {"tt": 3.95e-12, "ss": 3.95e-12, "ff": 3.3e-12}
WAVES = ("ref_in", "fb", "clk_out", "vctrl", "rc1", "sum", "vcp", "supply")
PROBES = {
    "ref_in": "v(ref_in)",
    "fb": "v(fb)",
    "clk_out": "v(clk_out)",
    "vctrl": "v(xdut.vctrl)",
    "rc1": "v(xdut.xalf.rc1)",
    "sum": "v(xdut.xalf.sum)",
    "vcp": "v(xdut.vcp)",
    "supply": "supply",
}


@dataclasses.dataclass
class Setup:
    """Where a loop deck finds its corner and cells, and what it holds."""

    header: pathlib.Path  # the corner's .include/.temp/.param lines
    cells: list  # files holding the blocks' subcircuits
    folder: pathlib.Path  # run folder
    vdd: float
    corner: str = ""
    cscale: float = 1.0
    max_step: float = 3.95e-12
    solver_fallbacks: list = dataclasses.field(default_factory=list)  # runs whose operating point failed under KLU
    band: int = 8
    code: int = 32
    ratio: int = 8  # M; the loop divides by N = 2 M
    behavioural: dict = dataclasses.field(default_factory=dict)  # block: parameters
    nodeset: dict = dataclasses.field(default_factory=dict)  # node: volts, Newton's first guess

    @property
    def n(self):
        return 2 * self.ratio

    @property
    def target_hz(self):
        return self.n * REFERENCE_HZ


def top_level(behavioural):
    """ip/ulualf.spice, with the named blocks taken from the behavioural model."""
    text = (ROOT / "ip" / "ulualf.spice").read_text()
    for block, parameters in behavioural.items():
        if block not in BLOCKS:
            raise KeyError(f"no block {block!r}; the blocks are {', '.join(BLOCKS)}")
        values = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
        text, count = re.subn(rf"\bulualf_{block}$", f"ulualf_beh_{block} {values}".rstrip(), text, flags=re.M)
        if count != 1:
            raise ValueError(f"ulualf_{block} is instantiated {count} times in the top level, not once")
    return text


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def static_inputs(setup):
    """Codes and controls that hold still during the run, through a logic source resistance."""
    levels = {}
    for index, bit in zip(range(3, -1, -1), bits(setup.band, 4)):
        levels[f"band{index}"] = bit
    for index, bit in zip(range(5, -1, -1), bits(setup.code, 6)):
        levels[f"code{index}"] = bit
    for index, bit in zip(range(3, -1, -1), bits(setup.ratio, 4)):
        levels[f"m{index}"] = bit
    levels.update(enable=1, pre=0, pre_follow=0, pre_charge=0, fast=0, vpre_pa=0, vpre_mid=1, vpre_pb=0)
    lines = []
    for net, bit in levels.items():
        lines.append(f"V{net} {net}_source 0 {{{bit} * vdd}}")
        lines.append(f"R{net} {net}_source {net} {CODE_SOURCE_OHM}")
    return "\n".join(lines)


def reference_source(pulses, vdd):
    """REF as a smooth source: (nominal rise, high time) pairs, with edges as steep as a 30 ps ramp.

    A PWL or PULSE source puts a breakpoint on every corner, and the BSIM-CMG devices
    behind REF_IN then stall ngspice's time step at some of them. A tanh of a sine has no
    corner, so it sets no breakpoint. Pulses of half a period must form one periodic
    train; any other pulse is added as a tanh pair."""
    regular = sorted(rise for rise, high in pulses if abs(high - REFERENCE_PERIOD / 2) < 1e-15)
    others = sorted((rise, high) for rise, high in pulses if abs(high - REFERENCE_PERIOD / 2) >= 1e-15)
    if regular:
        offsets = (np.array(regular) - regular[0]) / REFERENCE_PERIOD
        if np.any(np.abs(offsets - np.round(offsets)) > 1e-6):
            raise ValueError("the REF pulses of half a period are not one periodic train")
    middle = REF_EDGE / 2
    sharp = 2 * np.arctanh(0.8) / (2 * np.pi * REFERENCE_HZ * 0.8 * REF_EDGE)
    width = 0.8 * REF_EDGE / (2 * np.arctanh(0.8))
    terms = []
    if regular:
        # The train is switched on smoothly in the middle of the low half before its
        # first pulse, so that REF is low from time zero until then.
        start = regular[0] - REFERENCE_PERIOD / 4
        if start < 0:
            raise ValueError("the first REF pulse of the train rises within a quarter period of time zero")
        terms.append(f"{vdd / 4:.6g} * (1 + tanh({sharp:.6g} * sin({2 * np.pi * REFERENCE_HZ:.10e}"
                     f" * (time - {regular[0] + middle:.9e})))) * (1 + tanh((time - {start:.9e}) / {width:.6g}))")
    for rise, high in others:
        if high <= REF_EDGE or any(rise < r + REFERENCE_PERIOD / 2 + REF_EDGE and r < rise + high + REF_EDGE
                                   for r in regular):
            raise ValueError(f"the REF pulse at {rise * 1e9:.3f} ns overlaps another")
        terms.append(f"{vdd / 2:.6g} * (tanh((time - {rise + middle:.9e}) / {width:.6g})"
                     f" - tanh((time - {rise + high + middle:.9e}) / {width:.6g}))")
    return "Bref ref_source 0 V = " + (" + ".join(terms) if terms else "0")


def deck(setup, stop, pulses, pump_on=None, initial=None, operating_point=False, klu=True, timed=None,
         source_stepping=False):
    """One run of the whole loop.

    pulses: REF's (rising edge, high time) pairs.
    pump_on: time at which PUMP_EN rises through a kit buffer (None keeps the pump off).
    initial: node voltages for .ic.
    timed: a Cycles run, which times REF and PUMP_EN itself from its own free-running start
    (pulses and pump_on are then unused).
    source_stepping: go straight to source stepping for the operating point."""
    includes = [setup.header, *setup.cells, setup.folder / "kit_cells.spice"]
    if setup.behavioural:
        includes.append(ROOT / "model" / "ulualf_behavioural.spice")
    top = setup.folder / "top_level.spice"
    top.write_text(top_level(setup.behavioural))
    includes.append(top)
    lines = ["ulualf closed loop"]
    lines += [f".include {path}" for path in includes]
    lines += [
        ".options method=trap trtol=1 rshunt=1e12" + (" klu" if klu else "")
        + (" gminsteps=0" if source_stepping else ""),
        "VDD vdd 0 {vdd}",
        "VDDL vddl 0 {vdd}",
        timed.reference(setup.vdd) if timed else reference_source(pulses, setup.vdd),
        f"Rref ref_source ref_in {REF_SOURCE_OHM}",
        static_inputs(setup),
    ]
    if timed:
        lines += timed.pump(setup.vdd)
    elif pump_on is None:
        lines.append("Vpump pump_source 0 0")
    else:
        lines.append(f"Bpump pump_source 0 V = {setup.vdd / 2:.6g} * (1 + tanh((time - {pump_on:.9e}) / 5e-12))")
    lines += [
        "xpump_buffer 0 vdd pump_source pump_en BUFx2_ASAP7_75t_R",
        "xdut ref_in clk_out clk_div2 clk_ref fb cmp_hi cmp_lo band3 band2 band1 band0",
        "+ code5 code4 code3 code2 code1 code0 m3 m2 m1 m0",
        "+ enable pre pre_follow pre_charge pump_en fast vpre_pa vpre_mid vpre_pb vdd 0 vddl ulualf",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
    if setup.nodeset and not operating_point:
        guesses = [f"v({node})={value:.6f}" for node, value in setup.nodeset.items() if node not in (initial or {})]
        lines += [".nodeset " + " ".join(guesses[k:k + 8]) for k in range(0, len(guesses), 8)]
    lines.append(".control")
    if operating_point:
        # The start state's operating point: a transient of one step applies the .ic.
        lines += ["tran 0.1p 0.1p", "let vref_start = v(xdut.vref)[0]", "print vref_start",
                  "set wr_vecnames", "set wr_singlescale", "wrdata state.txt all"]
    elif timed:
        lines += timed.control(setup)
    else:
        lines += [
            f"tran 1p {stop:.6e} 0 {setup.max_step:g}",
            "set wr_singlescale",
            "let supply = -i(vdd)",
            "wrdata waves.txt " + " ".join(PROBES[name] for name in WAVES),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(setup, name, **options):
    """Run one deck under KLU, which saves about an eighth of the CPU.

    KLU's operating point is the less robust one: where it fails, before any time
    point, the deck is run again with ngspice's default solver. A run that fails
    in any other way fails."""
    setup.folder = pathlib.Path(setup.folder).resolve()
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    kitcells.write(setup.folder / "kit_cells.spice")
    try:
        found, log, cpu = spice.run(deck(setup, **options), folder, name=name)
    except spice.SimulationFailed as failure:
        log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").is_file() else ""
        if "operating point could not be simulated" not in log.lower() or options.get("klu") is False:
            raise
        found, log, cpu = spice.run(deck(setup, **dict(options, klu=False)), folder, name=name)
        cpu += failure.cpu
        setup.solver_fallbacks.append(name)
    return folder, found, cpu


def operating_point(setup, guess, source_stepping=False):
    """VREF of the replica with the filter held at the start state: where the loop holds
    the summing node and VCP. Every node's voltage there is kept as the first guess of
    the later runs' operating points, which Newton then reaches from close by.

    At tt and ss gmin stepping fails on this deck and takes most of its CPU before
    source stepping finds the point. With SOURCE_STEPPING the run starts there, and
    falls back to the full sequence if it fails."""
    middle = setup.vdd / 2
    initial = start_state(setup, guess, middle, middle)
    # The default solver: KLU's operating point failed here at ff.
    try:
        folder, found, cpu = run_deck(setup, "op", stop=0, pulses=[], operating_point=True, klu=False,
                                      initial=initial, source_stepping=source_stepping)
    except spice.SimulationFailed as failure:
        if not source_stepping:
            raise
        folder, found, cpu = run_deck(setup, "op", stop=0, pulses=[], operating_point=True, klu=False,
                                      initial=initial)
        cpu += failure.cpu
    if "vref_start" not in found:
        raise spice.SimulationFailed("the operating point did not print VREF")
    setup.nodeset = node_voltages(folder / "state.txt")
    return found["vref_start"], cpu


def node_voltages(path):
    """First row of 'wrdata all' as node: volts, leaving out device-internal nodes and branches."""
    lines = pathlib.Path(path).read_text().splitlines() if pathlib.Path(path).is_file() else []
    if len(lines) < 2:
        raise spice.SimulationFailed(f"{path} holds no operating point")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise spice.SimulationFailed(f"{path}: {len(names)} names against {len(values)} values")
    return {name: float(value) for name, value in zip(names, values)
            if name not in ("time", "vref_start") and "#" not in name and re.fullmatch(r"[a-z0-9_.]+", name)}


def start_state(setup, vstart, vsum, vcp):
    state = {
        "xdut.xalf.rc1": vstart,
        "xdut.xalf.sum": vsum,
        "xdut.vcp": vcp,
    }
    # The behavioural op-amp drives VCTRL from a source, so its pole node takes the start.
    state["xdut.xalf.pole" if "alf" in setup.behavioural else "xdut.vctrl"] = vstart
    if "ring" not in setup.behavioural:
        # One stage forced apart, so the ring leaves its metastable point at once.
        state["xdut.p0"] = setup.vdd
        state["xdut.n0"] = 0.0
    # FB low, as REF is, so that the detector's FB flop idles. With FB high at
    # the operating point its reset loop has no settled state, and Newton failed
    # there at tt once every device carried its junctions.
    state["fb"] = 0.0
    return state


def read_waves(folder, stop):
    time, waves = spice.read_wrdata(folder / "waves.txt", WAVES)
    spice.require_stop(time, stop, folder)
    return time, waves


def periodic(first, stop):
    """The regular REF pulses from the first one after a quarter period (and 50 ps) to STOP.

    REF is then low at time zero, where the operating point is solved: with REF
    high there, the detector's flops have no settled state to converge to."""
    first = first % REFERENCE_PERIOD
    if first < REFERENCE_PERIOD / 4 + 50e-12:
        first += REFERENCE_PERIOD
    return [(first + k * REFERENCE_PERIOD, REFERENCE_PERIOD / 2)
            for k in range(int((stop - first) / REFERENCE_PERIOD) + 1)]


FREE_STOP = 12e-9
FREE_SETTLE = 7e-9  # the frequency is read from here, once VCTRL has recovered from the ring's start


def free_run(setup, name, vstart, vsum, vcp, stop=FREE_STOP, settle=FREE_SETTLE, pulses=None):
    """Pump off: the ring runs at whatever VCTRL the start state gives."""
    pulses = periodic(1e-9, stop) if pulses is None else pulses
    folder, _, cpu = run_deck(setup, name, stop=stop, pulses=pulses,
                              initial=start_state(setup, vstart, vsum, vcp))
    time, waves = read_waves(folder, stop)
    half = setup.vdd / 2
    frequency = measure.frequency(time, waves["clk_out"], half, start=settle)
    fb_edges = measure.crossings(time, waves["fb"], half)
    ref_edges = measure.crossings(time, waves["ref_in"], half)
    return frequency, fb_edges, cpu, reference_delay(pulses, ref_edges)


def reference_delay(pulses, ref_edges):
    """From a pulse's nominal rise to its crossing at the detector's input (source edge and RC)."""
    rises = np.array(sorted(rise for rise, _ in pulses))
    ref_edges = ref_edges[(ref_edges > rises[0]) & (ref_edges < rises[-1] + REFERENCE_PERIOD / 2)] \
        if len(rises) else ref_edges
    if len(ref_edges) == 0 or len(rises) == 0:
        raise measure.MeasurementError("no REF edge reached the detector")
    index = np.clip(np.searchsorted(rises, ref_edges) - 1, 0, len(rises) - 1)
    delays = ref_edges - rises[index]
    if np.any(delays < 0) or np.any(delays > 0.2e-9):
        raise measure.MeasurementError("a REF crossing lies far from its source edge")
    return float(np.median(delays))


def find_start(setup, guess, advance, spread=0.01, tries=6, check=True, source_stepping=False):
    """Two free runs that bracket the target frequency, interpolated, then a check run.

    The check run already has REF timed from the bracketing runs, so that the
    detector toggles as it will in the closed-loop run, and its FB edges time REF
    for that run. Without it (check=False) REF is timed from the FB edges
    interpolated between the bracketing runs, and the run that follows must
    measure its own start error in its free-running start."""
    vsum, cpu = operating_point(setup, guess, source_stepping=source_stepping)
    vcp = vsum
    target = setup.target_hz
    low, high = guess - spread, guess + spread
    runs = []
    while True:
        f_low, fb_low, c1, delay = free_run(setup, f"bracket_{len(runs) + 1}", low, vsum, vcp)
        f_high, fb_high, c2, _ = free_run(setup, f"bracket_{len(runs) + 2}", high, vsum, vcp)
        cpu += c1 + c2
        runs += [(low, f_low), (high, f_high)]
        if (f_low - target) * (f_high - target) <= 0:
            break
        if len(runs) >= tries:
            raise measure.MeasurementError(
                f"no VCTRL between {min(v for v, _ in runs):.4f} and {max(v for v, _ in runs):.4f} V"
                f" gives {target / 1e9:.4f} GHz in band {setup.band}")
        slope = (f_high - f_low) / (high - low)
        if slope <= 0:
            raise measure.MeasurementError("the ring's frequency does not rise with VCTRL")
        centre = high + (target - f_high) / slope
        low, high = centre - spread, centre + spread
    vstart = measure.bracket(low, f_low, high, f_high, target)
    kvco = (f_high - f_low) / (high - low)
    count = min(len(fb_low), len(fb_high))
    share = (vstart - low) / (high - low)
    fb_guess = fb_low[:count] + share * (fb_high[:count] - fb_low[:count])
    start = {
        "vstart": vstart, "vsum": vsum, "vcp": vcp, "kvco": kvco, "f_check": None, "start_error_v": None,
        "fb_edges": fb_guess, "ref_delay": delay, "bracket_runs": len(runs), "cpu": cpu,
        "free_runs": list(runs),
    }
    if check:
        pulses, _, _ = reference_timing(fb_guess, advance + delay, 0.0)
        f_check, fb_edges, c3, delay = free_run(setup, "check", vstart, vsum, vcp, pulses=pulses)
        start.update(f_check=f_check, start_error_v=(f_check - target) / kvco, fb_edges=fb_edges,
                     ref_delay=delay, cpu=cpu + c3)
    return start


# ---- settling run ------------------------------------------------------------------
# The specification's settling run, where the whole transistor loop would take over
# 30 minutes at a corner: the oscillator and dividers behavioural, fitted to the
# transistor loop at that corner, around the transistor pfd, cp, alf and bias.
FIT_WIDE = 0.04  # V each side of the start; VCTRL moves about 30 mV after the 100 ps step
FIT_TOLERANCE = 0.002  # worst misfit of the oscillator's quadratic, as a share of the target
FIT_FREQUENCY = 10e6  # where the ring's gate load on VCTRL is read


def ring_input_capacitance(setup, vctrl, vband):
    """The transistor ring's load on VCTRL at its operating point, from an .ac run."""
    includes = [setup.header, *setup.cells]
    lines = ["ulualf ring input capacitance"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1",
        f"Vband vband 0 {vband:.6f}",
        "VDD vdd 0 {vdd}",
        "xring vctrl vband p3 p2 p1 p0 n3 n2 n1 n0 vdd 0 ulualf_ring",
        ".control",
        f"ac lin 1 {FIT_FREQUENCY:g} {FIT_FREQUENCY:g}",
        f"let cin = imag(-i(vctrl)) / (2 * pi * {FIT_FREQUENCY:g})",
        "print cin",
        ".endc",
        ".end",
        "",
    ]
    found, _, cpu = spice.run("\n".join(lines), pathlib.Path(setup.folder) / "ring_input", name="ring_input")
    if "cin" not in found:
        raise spice.SimulationFailed("the ring input run did not print its capacitance")
    if not 0 < found["cin"] < 1e-12:
        raise measure.MeasurementError(f"the ring's load on VCTRL reads {found['cin']:.3g} F")
    return found["cin"], cpu


def fit_oscillator(setup, start):
    """The behavioural blocks of the settling run, fitted to the whole transistor loop.

    The oscillator's frequency against VCTRL is a quadratic through the free-running
    runs that bracketed the start and two more FIT_WIDE either side, so it holds
    over the swing that the phase step gives. The ring's gate load on VCTRL and
    the band DAC's VBAND come from the transistors at the same start."""
    runs = list(start["free_runs"])
    cpu = 0.0
    for name, offset in (("fit_low", -FIT_WIDE), ("fit_high", FIT_WIDE)):
        vctrl = start["vstart"] + offset
        frequency, _, spent, _ = free_run(setup, name, vctrl, start["vsum"], start["vcp"])
        runs.append((vctrl, frequency))
        cpu += spent
    knobs, frequencies = zip(*runs)
    f0, kvco, kvco2, misfit = measure.fit_quadratic(knobs, frequencies, start["vstart"],
                                                    FIT_TOLERANCE * setup.target_hz)
    if kvco <= 0:
        raise measure.MeasurementError("the fitted oscillator's frequency does not rise with VCTRL")
    if "xdut.vband" not in setup.nodeset:
        raise spice.SimulationFailed("the operating point holds no VBAND")
    vband = setup.nodeset["xdut.vband"]
    cin, spent = ring_input_capacitance(setup, start["vstart"], vband)
    cpu += spent
    blocks = {
        "ring": {"f0": f0, "vc0": start["vstart"], "kvco": kvco, "kvco2": kvco2, "vb0": vband, "cin": cin},
        "band_dac": {"vband": vband},
        "outbuf": {},
        "div": {"ratio": setup.ratio},
        "cmp": {},
    }
    return {"blocks": blocks, "points": runs, "misfit": misfit, "cpu": cpu}


def settling_setup(setup, fitted):
    """The corner's setup with the fitted behavioural blocks, in a folder of its own."""
    return dataclasses.replace(setup, folder=pathlib.Path(setup.folder) / "settling", behavioural=fitted["blocks"],
                               solver_fallbacks=[], nodeset={})


def reference_timing(fb_edges, advance, stop_after, first=2, stop=None):
    """REF pulses whose nominal rise comes ADVANCE ahead of the free-running FB edges, and the time at
    which the pump may be enabled.

    A tri-state detector that saw an FB edge before its first REF edge keeps DN pending
    from cycle to cycle and reads REF ahead of FB as REF behind it by nearly a period. One extra REF pulse
    in the middle of a cycle, while the pump is still off, clears that state."""
    if len(fb_edges) <= first + 1:
        raise measure.MeasurementError(f"the check run gave {len(fb_edges)} FB edges, too few to time REF")
    anchor = fb_edges[first] - advance
    pump_on = fb_edges[first + 1] + REFERENCE_PERIOD / 2
    if stop is None:
        stop = pump_on + stop_after
    elif stop <= pump_on:
        raise ValueError(f"the run stops at {stop * 1e9:.3f} ns, before the pump is enabled")
    pulses = periodic(anchor, stop)
    pulses.append((anchor + 0.6 * REFERENCE_PERIOD, 0.2 * REFERENCE_PERIOD))
    return pulses, pump_on, stop


def lock_analysis(time, waves, vdd, n, pump_on, step_at=None, window=32):
    """Phase error over the run and the cycle count of the last WINDOW reference cycles.

    The first error is taken at the first REF edge from STEP_AT on, or after PUMP_ON
    when there is no step."""
    half = vdd / 2
    ref_edges = measure.crossings(time, waves["ref_in"], half)
    fb_edges = measure.crossings(time, waves["fb"], half)
    ring_edges = measure.crossings(time, waves["clk_out"], half)
    ref_edges = ref_edges[ref_edges > pump_on]
    times, errors = measure.phase_errors(ref_edges, fb_edges, REFERENCE_PERIOD)
    if len(errors) < window + 1:
        raise measure.MeasurementError(f"only {len(errors)} paired reference edges, fewer than {window + 1}")
    paired_fb = times[-window - 1:] + errors[-window - 1:]
    counts = measure.cycles_between(ring_edges, paired_fb)
    residual = measure.residual(errors, window)
    locked = int(residual < 20e-12 and len(counts) == window and np.all(counts == n))
    first = 0 if step_at is None else int(np.searchsorted(times, step_at))
    if first >= len(errors) - window:
        raise measure.MeasurementError("the run holds too few paired reference edges after the step")
    return {
        "times": times, "errors": errors, "residual": residual, "counts": counts, "locked": locked,
        "first_error": float(errors[first]), "step_index": first,
    }


# ---- cycles run --------------------------------------------------------------------
# One run serves the cycles bench. The loop runs free with REF and PUMP_EN parked,
# then the run stops and reads its own ring frequency and last FB edge. When the start
# is within tolerance, REF is anchored on the next FB edges and the pump is enabled
# for both halves. Otherwise the run ends there and is repeated from a corrected start.
# The free-running FB edges leave DN pending in the detector, so one short REF pulse
# clears it before PUMP_EN rises.
PARKED_NS = 1000.0
CLEAR_RISE = 0.45  # periods before the first REF edge
CLEAR_FALL = 0.35
PUMP_LEAD = 0.2
PARK_MARGIN = 50e-12


@dataclasses.dataclass
class Cycles:
    """A self-timed run: REF OFFSET behind FB for HALF reference cycles, then OFFSET ahead of it for HALF more.

    REF is set behind FB first. Enabling the pump pulls VREF up by about 9 mV while the
    DAC's source gates charge from it, which raises VCTRL for a few nanoseconds and
    brings FB early, so that half starts with FB further ahead of REF rather than with
    the offset cancelled."""

    kvco: float
    offset: float = 20e-12
    half: int = 5
    check_stop: float = 10e-9  # the free-running start ends here
    check_settle: float = 7e-9  # its frequency is read from here, after VCTRL has recovered from the ring's start
    tolerance: float = 0.5e-3  # V of start error
    aim: float = 0.0  # V of start error sought, for a start held off the lock voltage
    split: bool = False  # end at the free-running start, for a second run that starts over with REF placed
    placed: tuple | None = None  # (REF anchor, PUMP_EN) in ns, fixed from time zero

    judged = "start_error_v"  # the printed figure held within tolerance of AIM

    @property
    def cycles(self):
        return 2 * self.half

    def held_lines(self):
        return []

    def corrected(self, tried, found, target_hz):
        """The next start VCTRL after the (VCTRL, free-running frequency) pairs TRIED, the last of which printed FOUND."""
        return next_start(tried, target_hz + self.aim * self.kvco, self.kvco)

    def earliest_anchor(self):
        return self.check_stop + PARK_MARGIN + CLEAR_RISE * REFERENCE_PERIOD

    def idle_times(self, anchor):
        """PUMP_EN, and half a period after the last REF edge of each half: where the pump is idle."""
        return anchor + REFERENCE_PERIOD * np.array([-PUMP_LEAD, self.half - 0.5, self.cycles - 0.5])

    def finish(self):
        """From the anchor to the end of the run."""
        return (self.cycles - 0.5) * REFERENCE_PERIOD

    def trains(self):
        """(shift, on, off) of each REF train from the anchor; off is None for a train that runs to the end."""
        period = REFERENCE_PERIOD
        return [(0.0, -period / 4, (self.half - 1) * period + 3 * period / 4),
                (-2 * self.offset, self.half * period - period / 4 - 2 * self.offset, None)]

    def reference(self, vdd):
        """REF from the anchor node (its first closed-loop edge, in ns), parked far beyond the run."""
        anchor = "v(ref_anchor) * 1e-9"
        sharp = 2 * np.arctanh(0.8) / (2 * np.pi * REFERENCE_HZ * 0.8 * REF_EDGE)
        width = 0.8 * REF_EDGE / (2 * np.arctanh(0.8))
        omega = 2 * np.pi * REFERENCE_HZ
        period = REFERENCE_PERIOD

        def train(shift, on, off=None):
            term = (f"{vdd / 4:.6g} * (1 + tanh({sharp:.6g} * sin({omega:.10e} * (time - {anchor} - {shift:.6e}))))"
                    f" * (1 + tanh((time - {anchor} - {on:.6e}) / {width:.6g}))")
            if off is not None:
                term += f" * 0.5 * (1 - tanh((time - {anchor} - {off:.6e}) / {width:.6g}))"
            return term

        terms = [train(shift, on, off) for shift, on, off in self.trains()]
        clear = (f"{vdd / 2:.6g} * (tanh((time - {anchor} + {CLEAR_RISE * period:.6e}) / {width:.6g})"
                 f" - tanh((time - {anchor} + {CLEAR_FALL * period:.6e}) / {width:.6g}))")
        return "Bref ref_source 0 V = " + " + ".join([*terms, clear])

    def pump(self, vdd):
        # PUMP_EN is driven through a logic source resistance. Driven straight from a
        # source that reads another node, the kit buffer behind it made the matrix
        # singular and no operating point was found at ff.
        anchor, pump_at = self.placed or (PARKED_NS, PARKED_NS)
        return [
            f"Vref_anchor ref_anchor 0 {anchor:.9g}",
            f"Vpump_at pump_at 0 {pump_at:.9g}",
            f"Bpump pump_drive 0 V = {vdd / 2:.6g} * (1 + tanh((time - v(pump_at) * 1e-9) / 5e-12))",
            f"Rpump pump_drive pump_source {CODE_SOURCE_OHM}",
        ]

    def control(self, setup):
        half = setup.vdd / 2
        period = REFERENCE_PERIOD
        write = ["set wr_singlescale", "let supply = -i(vdd)",
                 "wrdata waves.txt " + " ".join(PROBES[name] for name in WAVES)]
        if self.placed:
            return [f"tran 1p {self.placed[0] * 1e-9 + self.finish():.6e} 0 {setup.max_step:g}", *write]
        latest_stop = self.earliest_anchor() + self.finish() + 1.1 * period
        if self.split:
            first = [f"tran 1p {self.check_stop:.6e} 0 {setup.max_step:g}"]
            closed = []
        else:
            first = [f"stop when time > {self.check_stop:.6e}", f"tran 1p {latest_stop:.6e} 0 {setup.max_step:g}"]
            closed = [
                "  alter vref_anchor dc = ref_anchor_ns",
                "  alter vpump_at dc = pump_at_ns",
                "  delete all",
                "  stop when time > $&finish",
                "  resume",
                *["  " + line for line in write],
            ]
        return [
            *first,
            f"meas tran ring_first when v(clk_out)={half:g} rise=1 td={self.check_settle:.6e}",
            f"meas tran ring_last when v(clk_out)={half:g} rise=LAST",
            f"meas tran fb_last when v(fb)={half:g} rise=LAST",
            f"let ring_cycles = floor((ring_last - ring_first) * {setup.target_hz:.10e} + 0.5)",
            "let free_hz = ring_cycles / (ring_last - ring_first)",
            f"let start_error_v = (free_hz - {setup.target_hz:.10e}) / {self.kvco:.6e}",
            f"let fb_period = {setup.n} / free_hz",
            f"let fb_anchor = fb_last + ceil(({self.earliest_anchor() - self.offset:.6e} - fb_last) / fb_period)"
            " * fb_period",
            f"let ref_anchor_ns = (fb_anchor + {self.offset:.6e}) * 1e9",
            f"let pump_at_ns = ref_anchor_ns - {PUMP_LEAD * period * 1e9:.6f}",
            f"let finish = ref_anchor_ns * 1e-9 + {self.finish():.6e}",
            "print ring_cycles free_hz start_error_v fb_period fb_anchor ref_anchor_ns pump_at_ns finish",
            *self.held_lines(),
            f"if abs({self.judged} - {self.aim:.6g}) > {self.tolerance:g}",
            "  let start_retry = 1",
            "  print start_retry",
            *(["else", *closed] if closed else []),
            "end",
        ]


@dataclasses.dataclass
class LockStep(Cycles):
    """A self-timed run: REF on FB for LOCK reference cycles with the pump enabled, then STEP ahead of FB to the end.

    The cycles in lock let VREF and VCTRL recover from the pump's enable kick before
    the step. OFFSET is REF's advance at the source against the delay of its 200 Ohm and
    pin load, so that REF_IN crosses with FB."""

    offset: float = 0.0
    lock: int = 6
    step: float = 100e-12
    after: float = 64 * REFERENCE_PERIOD  # from the stepped train's first edge to the end of the run

    judged = "held_error_v"

    def held_lines(self):
        """How far the VCTRL that C1 will hold at PUMP_EN lies from the ring's lock voltage.

        The ring's start pulls VCTRL down through its gates, and the filter is still
        recovering over the free-running window, so the ring's frequency there does not
        show where C1 leaves VCTRL. The lock voltage is the window's mean VCTRL less the
        start error. Once no current flows in R1, VCTRL rests at the summing node plus
        the voltage across C1, taken at the end of the window."""
        at = self.check_stop - 10e-12
        return [
            "meas tran vctrl_mean avg v(xdut.vctrl) from=$&ring_first to=$&ring_last",
            "meas tran sum_mean avg v(xdut.xalf.sum) from=$&ring_first to=$&ring_last",
            f"meas tran rc1_held find v(xdut.xalf.rc1) at={at:.6e}",
            f"meas tran sum_held find v(xdut.xalf.sum) at={at:.6e}",
            "let lock_vctrl_v = vctrl_mean - start_error_v",
            "let held_vctrl_v = sum_mean + rc1_held - sum_held",
            "let held_error_v = held_vctrl_v - lock_vctrl_v",
            "print lock_vctrl_v held_vctrl_v held_error_v",
        ]

    def corrected(self, tried, found, target_hz):
        """C1's preset moved by the held VCTRL's error: the ring's pull on VCTRL does not depend on it."""
        if "held_error_v" not in found:
            raise measure.MeasurementError("the run printed no held_error_v, so its start cannot be corrected")
        return float(tried[-1][0] - (found["held_error_v"] - self.aim))

    def step_time(self, anchor):
        """Nominal rise of the first REF edge of the step."""
        return anchor + self.lock * REFERENCE_PERIOD - self.step

    def finish(self):
        return self.lock * REFERENCE_PERIOD - self.step + self.after

    def trains(self):
        period = REFERENCE_PERIOD
        if self.lock < 1 or not 0 < self.step < period / 4:
            raise ValueError("the run needs a cycle in lock and a step of under a quarter period")
        return [(0.0, -period / 4, (self.lock - 1) * period + 3 * period / 4),
                (-self.step, self.lock * period - period / 4 - self.step, None)]


def cycles_analysis(time, waves, vdd, n, idle, cycles, capacitance):
    """Ring cycles in each of CYCLES FB intervals from PUMP_EN on, and the charge that C1 gains over each half.

    IDLE holds the times at which PUMP_EN rises, the halves meet and the run ends,
    all where the pump is idle. The charge is read from the voltage across C1 (rc1
    minus sum) there."""
    idle = np.asarray(idle, dtype=float)
    if idle.shape != (3,) or np.any(np.diff(idle) <= 0):
        raise measure.MeasurementError("the idle times must be PUMP_EN, the middle and the end, in that order")
    pump_on = idle[0]
    level = vdd / 2
    fb_edges = measure.crossings(time, waves["fb"], level)
    fb_edges = fb_edges[fb_edges > pump_on - REFERENCE_PERIOD]
    if len(fb_edges) < cycles + 1:
        raise measure.MeasurementError(f"{len(fb_edges)} FB edges after PUMP_EN, fewer than {cycles + 1}")
    fb_edges = fb_edges[:cycles + 1]
    counts = measure.cycles_between(measure.crossings(time, waves["clk_out"], level), fb_edges)

    if idle[0] < time[0] or idle[-1] > time[-1] * (1 + 1e-9):
        raise measure.MeasurementError("the run does not cover both halves")
    across = np.asarray(waves["rc1"], dtype=float) - np.asarray(waves["sum"], dtype=float)
    if across.shape != np.shape(time) or not np.all(np.isfinite(across)):
        raise measure.MeasurementError("the voltage across C1 is not a finite waveform on the run's time points")
    charges = np.diff(np.interp(idle, time, across)) * capacitance

    ref_edges = measure.crossings(time, waves["ref_in"], level)
    ref_edges = ref_edges[ref_edges > pump_on]
    times, errors = measure.phase_errors(ref_edges, fb_edges, REFERENCE_PERIOD)
    if len(errors) < cycles:
        raise measure.MeasurementError(f"{len(errors)} REF edges paired with FB after PUMP_EN, fewer than {cycles}")
    return {
        "counts": counts, "charges": charges, "errors": errors[:cycles], "times": times[:cycles],
        "power": measure.mean_power(time, waves["supply"], vdd, start=pump_on, stop=idle[-1]),
    }


def timed_run(setup, name, vstart, vsum, timed):
    """The self-timed run from VSTART; its printed figures say whether it went past the free-running start.

    Behavioural blocks do not survive the stop and resume in the middle of the run
    (time step too small at the ring's outputs), so with any of them the run ends at its
    free-running start and a second run starts over from time zero with REF and PUMP_EN
    placed where the first one found them."""
    initial = start_state(setup, vstart, vsum, vsum)
    split = bool(setup.behavioural)
    folder, found, cpu = run_deck(setup, name, stop=None, pulses=[], timed=dataclasses.replace(timed, split=split),
                                  initial=initial)
    missing = [key for key in ("free_hz", "start_error_v", timed.judged, "ref_anchor_ns", "pump_at_ns")
               if key not in found]
    if missing:
        raise spice.SimulationFailed(f"the {name} run did not print {', '.join(dict.fromkeys(missing))}", cpu)
    if split and "start_retry" not in found:
        placed = dataclasses.replace(timed, placed=(found["ref_anchor_ns"], found["pump_at_ns"]))
        folder, _, spent = run_deck(setup, f"{name}_placed", stop=None, pulses=[], timed=placed, initial=initial)
        cpu += spent
    return folder, found, cpu


def next_start(tried, target, kvco):
    """The next start VCTRL from the (VCTRL, free-running frequency) pairs tried so far.

    From one pair the step uses KVCO; from two or more, the secant through the last
    two, unless they are too close to give a slope that rises with VCTRL."""
    if not tried:
        raise measure.MeasurementError("no free-running start to correct")
    values = np.asarray(tried, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("each start must be a finite (VCTRL, frequency) pair")
    if not kvco > 0:
        raise measure.MeasurementError("KVCO must be positive")
    (v0, f0), (v1, f1) = values[-2] if len(values) > 1 else values[-1], values[-1]
    slope = (f1 - f0) / (v1 - v0) if abs(v1 - v0) > 1e-6 else 0.0
    if slope <= 0:
        slope = kvco
    return float(v1 + (target - f1) / slope)

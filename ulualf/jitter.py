# ==============================================================================
#  jitter.py
#  Random-jitter estimate at 5 GHz from sensitivities and noise
# ==============================================================================

import pathlib

import numpy as np

from . import corners, fits as block_fits, kitcells, measure, model, noise, spice

N = 16
CARRIER = 16 * model.REFERENCE_HZ
NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
KICKED = "p0"
NOISE_NODES = ("p0", "p1")

# ---- charge kicks ------------------------------------------------------------------
# Every third phase is kicked again two cycles later with half the charge, which
# checks that the shift is linear in the charge. A kick of 0.15 fC moves an edge
# by up to 0.9 ps at ss, against about 1 fs of difference between two runs at
# reltol 1e-3 and 1e-5.
KICK_PHASES = 24
HALF_EVERY = 3
KICK_SPACING = 2  # cycles
SETTLE_CYCLES = 6
TAIL_CYCLES = 2
KICK_CHARGE = 0.15e-15
KICK_WIDTH = 2e-12
ISF_STEP = 1e-12  # 200 points a cycle at 5 GHz

# ---- noise runs ----------------------------------------------------------------------
SNAPSHOTS = 16
CYCLE_GRID = 256
RING_NOISE = (1e4, 1e8, 1)  # from, to, points a decade
LOOP_NOISE = (1e4, 1e8, 10)
WHITE_AT = 1e6
HOLD_HENRY = 1e9
GAIN_STEP = 5e-3  # V either side of the lock point for the ring's gains
BUDGET_PFD_DIVIDER = 0.5e-12  # architecture budget, not simulated

# Budget rows of the plan and the sources in each
ROWS = {
    "ring": ("ring_white", "ring_flicker"),
    "filter": ("opamp", "r1", "rp", "cmp"),
    "band_dac": ("band_dac",),
    "pump": ("pump", "replica", "bias"),
    "pfd_divider": ("pfd_divider",),
}
ROW_BUDGET_PS = {"ring": 2.5, "filter": 2.0, "band_dac": 1.0, "pump": 1.0, "pfd_divider": 0.5}

# ---- trim's allowance --------------------------------------------------------------
# Loop gain ICP KVCO / N against the trimmed loop's, at both ends of the gain
# trim's allowance (architecture of the plan, section 4)
ALLOWANCE = {"gain_0p73": 0.73, "trimmed": 1.0, "gain_1p34": 1.34}
TRIMMED = "trimmed"

# The factor is put on KVCO, as a ring gain that the trim misjudges, which also
# scales how VCTRL noise becomes phase noise. The code-step, bias and mirror
# terms act on ICP instead, and a weak pump leaves the filter's noise at full
# KVCO under a slower loop, so both are budgeted and the worse is kept.
CARRIERS = ("kvco", "icp")


class JitterError(RuntimeError):
    pass


# ==============================================================================
#  Impulse sensitivity
# ==============================================================================
def kick_plan(frequency):
    """(time, charge, planned phase) of every kick, two cycles apart after the settling cycles."""
    period = 1 / frequency
    plan = []
    for index in range(KICK_PHASES):
        phase = index / KICK_PHASES
        plan.append((phase, KICK_CHARGE))
        if index % HALF_EVERY == 0:
            plan.append((phase, KICK_CHARGE / 2))
    return [((SETTLE_CYCLES + KICK_SPACING * slot + phase) * period, charge, phase)
            for slot, (phase, charge) in enumerate(plan)]


def kick_source(node, plan):
    """Triangular current pulses of KICK_WIDTH into NODE, each carrying its charge."""
    points = ["0 0"]
    for time, charge, _ in plan:
        peak = 2 * charge / KICK_WIDTH
        points.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {peak:.6e} {time + KICK_WIDTH / 2:.6e} 0")
    return f"Ikick 0 {node} PWL({' '.join(points)})"


def run_isf(corner, vband, vctrl, frequency):
    """Two equal rings in one run, one kicked at P0; sensitivity, snapshots and node offsets.

    Both rings share the time grid, so the difference of their crossings is free of
    the grid's own interpolation error."""
    plan = kick_plan(frequency)
    period = 1 / frequency
    stop = plan[-1][0] + (KICK_SPACING + TAIL_CYCLES) * period
    lines = corner.includes("ulualf ring impulse sensitivity")
    lines += ["VDD vdd 0 {vdd}", f"Vband vband 0 {vband:.6f}", "Cw_vband vband 0 {2f * wire * cscale}"]
    for index in range(2):
        lines += block_fits.ring_instance(index, vctrl)
        lines.append(block_fits.start_state(index, corner.vdd))
    lines.append(kick_source(f"{KICKED}_0", plan))
    probes = ["v(p0_0)-v(n0_0)", "v(p0_1)-v(n0_1)"] + [f"v({node}_1)" for node in NODES]
    lines += [".options method=trap rshunt=1e9", ".control",
              f"tran {ISF_STEP / 4:g} {stop:.6e} 0 {ISF_STEP:g} uic", "set wr_singlescale",
              "wrdata isf.txt " + " ".join(probes), ".endc", ".end"]
    _, cpu = corner.run("isf", lines)
    found = read_isf(corner.folder / "isf", plan, stop, corner.vdd)
    found["cpu"] = cpu
    return found


def read_isf(folder, plan, stop, vdd):
    names = ["kicked", "reference", *NODES]
    time, waves = spice.read_wrdata(folder / "isf.txt", names)
    spice.require_stop(time, stop, "isf")
    kicks = np.array([t for t, _, _ in plan])
    charges = np.array([q for _, q, _ in plan])
    found = noise.kick_sensitivity(time, waves["kicked"], waves["reference"], kicks, charges)
    found["charges"] = charges
    found["linearity"] = linearity(found, plan)

    # Snapshots over the last whole cycle of the reference ring
    rising = measure.crossings(time, waves["reference"], 0.0, "rise")
    if len(rising) < 3:
        raise JitterError("the reference ring did not oscillate")
    start, end = rising[-2], rising[-1]
    moments = start + (end - start) * np.arange(SNAPSHOTS) / SNAPSHOTS
    found["snapshots"] = {node: np.interp(moments, time, waves[node]) for node in NODES}
    found["offsets"] = node_offsets(time, waves, start, end, vdd)
    found["frequency"] = 1 / found["period"]
    np.savetxt(folder / "kicks.txt",
               np.column_stack([found["phases"], found["sensitivity"], found["shifts"], charges]),
               header="phase (cycles), h (s/C), advance (s), charge (C)")
    return found


def linearity(found, plan):
    """Largest gap, in per cent of the largest |h|, between each half kick and the full kicks at its phase.

    The full kicks are interpolated to the half kick's own phase, because the full
    kick before it has moved the ring by its own shift."""
    charges = np.array([q for _, q, _ in plan])
    full = charges == charges.max()
    if np.count_nonzero(~full) == 0 or np.count_nonzero(full) < 3:
        raise JitterError("the kicks hold no half kicks or too few full ones")
    sensitivity, phases = found["sensitivity"], found["phases"]
    expected = noise.periodic(phases[full], sensitivity[full], phases[~full])
    largest = np.max(np.abs(sensitivity[full]))
    return float(100 * np.max(np.abs(sensitivity[~full] - expected)) / largest), int(np.count_nonzero(~full))


def node_offsets(time, waves, start, end, vdd):
    """Each node's rising crossing of VDD / 2, in cycles after P0's, within one cycle."""
    period = end - start
    offsets = {}
    for node in NODES:
        edges = measure.crossings(time, waves[node], vdd / 2, "rise")
        edges = edges[(edges >= start) & (edges < end)]
        if len(edges) != 1:
            raise JitterError(f"{node} rises {len(edges)} times in the last cycle")
        offsets[node] = (edges[0] - start) / period
    return {node: float(np.mod(value - offsets[KICKED], 1.0)) for node, value in offsets.items()}


# ==============================================================================
#  Noise runs
# ==============================================================================
def noise_command(output, points):
    start, stop, per_decade = points
    return f"noise v({output}) vdummy dec {per_decade} {start:g} {stop:g} 1"


def read_noise(path):
    """Per-device densities of one noise run: frequencies and {device: (total, flicker)} in units^2/Hz."""
    waves = model.read_raw(path)
    if "frequency" not in waves or "onoise_spectrum" not in waves:
        raise spice.SimulationFailed(f"{path} holds no noise spectrum")
    frequencies = np.abs(waves["frequency"])

    # A device's total is the vector that has a flicker vector beside it
    devices = {}
    for name, values in waves.items():
        if name.startswith("onoise_") and f"{name}_1overf" in waves:
            devices[name[len("onoise_"):]] = (values ** 2, waves[f"{name}_1overf"] ** 2)
    if not devices:
        raise spice.SimulationFailed(f"{path} lists no device contributions")
    total = waves["onoise_spectrum"] ** 2
    summed = sum(parts[0] for parts in devices.values())
    if np.any(np.abs(summed - total) > 0.02 * total + 1e-40):
        raise spice.SimulationFailed(f"{path}: the devices' contributions do not add up to the total")
    return frequencies, devices


def held_ring(vctrl, vband):
    """One ring with its outbuf load, every phase node held by a source whose current is sensed."""
    lines = [f"Vband vband 0 {vband:.6f}", "Cw_vband vband 0 {2f * wire * cscale}"]
    lines += block_fits.ring_instance(0, vctrl)
    for node in NODES:
        lines += [f"Vhold_{node} {node}_0 0 0", f"Hsense_{node} sense_{node} 0 Vhold_{node} 1"]
    return lines


def run_ring_noise(corner, vctrl, vband, snapshots):
    """Short-circuit noise current of P0, and of P1 as a check of the symmetry, at each snapshot."""
    lines = corner.includes("ulualf ring node noise")
    lines += ["VDD vdd 0 {vdd}", "Vdummy dummy 0 dc 0 ac 1", *held_ring(vctrl, vband)]
    lines += [".options rshunt=1e12", ".control", "set filetype=binary"]
    count = 0
    for index in range(SNAPSHOTS):
        lines += [f"alter vhold_{node} dc = {snapshots[node][index]:.6f}" for node in NODES]
        for node in NOISE_NODES:
            count += 1
            lines += [noise_command(f"sense_{node}", RING_NOISE), f"setplot noise{2 * count - 1}",
                      f"write snap{index:02d}_{node}.raw"]
    lines += [".endc", ".end"]
    _, cpu = corner.run("ring_noise", lines)
    runs = {}
    for index in range(SNAPSHOTS):
        for node in NOISE_NODES:
            runs[index, node] = read_noise(corner.folder / "ring_noise" / f"snap{index:02d}_{node}.raw")
    return runs, cpu


def node_densities(runs, node):
    """White density (A^2/Hz, snapshots) and flicker (devices x snapshots x frequencies) of one node."""
    frequencies = runs[0, node][0]
    devices = sorted({device for (_, which), (_, found) in runs.items() if which == node for device in found})
    white = np.zeros(SNAPSHOTS)
    flicker = np.zeros((len(devices), SNAPSHOTS, len(frequencies)))
    at = int(np.argmin(np.abs(np.log(frequencies / WHITE_AT))))
    for index in range(SNAPSHOTS):
        found_frequencies, found = runs[index, node]
        if len(found_frequencies) != len(frequencies) or np.any(np.abs(found_frequencies / frequencies - 1) > 1e-6):
            raise JitterError(f"snapshot {index} of {node} was run at other frequencies")
        for row, device in enumerate(devices):
            total, part = found.get(device, (np.zeros(len(frequencies)), np.zeros(len(frequencies))))
            white[index] += max(total[at] - part[at], 0.0)
            flicker[row, index] = part
    return frequencies, devices, white, flicker


def ring_noise(isf, runs, carrier):
    """Free-running L of the ring, white and flicker, at the noise runs' frequencies.

    Every node follows P0 shifted by its own offset in the cycle, the sensitivity
    from the kicks and the densities from P0's noise runs alike. P1's own runs
    give the same white constant as P0's shifted, to the printed share."""
    grid = np.arange(CYCLE_GRID) / CYCLE_GRID
    phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    frequencies, _, white, flicker = node_densities(runs, KICKED)
    sensitivity = np.array([noise.periodic(isf["phases"] + isf["offsets"][node], isf["sensitivity"], grid)
                            for node in NODES])
    whites = np.array([noise.periodic(phases + isf["offsets"][node], white, grid) for node in NODES])
    amplitudes = np.array([noise.periodic(phases + isf["offsets"][node], np.sqrt(np.moveaxis(flicker, 1, 2)), grid)
                           for node in NODES])
    flickers = np.moveaxis(amplitudes ** 2, 3, 2)
    white_ssb, flicker_ssb, constant = noise.oscillator_noise(frequencies, carrier, sensitivity, whites, flickers)

    # Symmetry check on the white constant of P1
    check = "p1"
    _, _, own, _ = node_densities(runs, check)
    shifted = noise.periodic(phases + isf["offsets"][check], white, grid)
    measured = noise.periodic(phases, own, grid)
    mine = np.mean(sensitivity[NODES.index(check)] ** 2 * measured)
    theirs = np.mean(sensitivity[NODES.index(check)] ** 2 * shifted)
    return {"frequencies": frequencies, "white": white_ssb, "flicker": flicker_ssb, "constant": constant,
            "symmetry_pct": 100 * (mine / theirs - 1), "white_density": white}


# ==============================================================================
#  Loop noise
# ==============================================================================
def source_of(device):
    """The budget source of a device in the loop decks, or None for the testbench's own parts."""
    parts = device.split(".")
    if len(parts) < 3:
        return None
    block, name = parts[1], parts[-1]
    if block == "xalf":
        return {"r1": "r1", "rp": "rp"}.get(name, "opamp")
    if block == "xcp":
        return "replica" if name.startswith("nreplica") else "pump"
    return {"xbias": "bias", "xcmp": "cmp", "xdac": "band_dac"}.get(block)


def group(devices):
    """Densities summed by budget source, the testbench's own parts apart."""
    found = {}
    for device, total in devices.items():
        source = source_of(device)
        key = source or "testbench"
        found[key] = found.get(key, 0.0) + total
    return found


def filter_deck(corner, fits, band, code, vlock, switches):
    """Bias, pump at CODE and filter with the ring and comparators on VCTRL; noise at VCTRL.

    A 1 GH inductor from VCTRL to VCP sets the operating point, with VCTRL at the
    lock voltage, and is open from a few hertz up, so VCTRL is read with the
    pump's output as in the loop. SWITCHES high holds UP and DN both on, as during
    the reset pulse."""
    vdd = corner.vdd
    vband = fits["band_dac"]["vband_v"][band]
    bias = fits["bias"]
    on = int(switches)
    lines = corner.includes(f"ulualf filter noise, pump switches {'on' if on else 'off'}")
    lines += ["VDD vdd 0 {vdd}", "Vdummy dummy 0 dc 0 ac 1"]
    lines += block_fits.logic("en", 1, vdd) + block_fits.logic("pre", 0, vdd)
    lines += block_fits.logic("up", on, vdd) + block_fits.logic("upb", 1 - on, vdd)
    lines += block_fits.logic("dn", on, vdd) + block_fits.logic("dnb", 1 - on, vdd)
    for index, bit in enumerate(block_fits.bits(code, 6)):
        lines += block_fits.logic(f"code{index}", bit, vdd)
    lines += block_fits.logic("pre_follow", 0, vdd) + block_fits.logic("pre_charge", 0, vdd)
    lines += block_fits.logic("clk", 0, vdd)
    lines += [
        "Xbias en pre ibias_cp ibias_alf vlo vmid vhi vpa vpb vdd 0 ulualf_bias",
        "Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 en ibias_cp vcp vref vdd 0 ulualf_cp",
        "Xalf vcp vref vpre pre_follow pre_charge ibias_alf vctrl vdd 0 ulualf_alf",
        f"Lhold vctrl hold {HOLD_HENRY:g}",
        f"Vhold hold vcp {vlock - fits['cp']['vref_v']:.6f}",
        f"Vpreset preset_source 0 {bias['vmid']:.6f}",
        f"Rpreset preset_source vpre {bias['vmid_ohm']:.3f}",
        "Xcmp vctrl vlo vhi clk cmp_hi cmp_lo vdd 0 ulualf_cmp",
        f"Vband vband 0 {vband:.6f}",
        "Xring vctrl vband p3 p2 p1 p0 n3 n2 n1 n0 vdd 0 ulualf_ring",
    ]
    for index in range(4):
        high = index % 2
        lines += [f"Vphase_p{index} p{index} 0 {high * vdd:.6g}", f"Vphase_n{index} n{index} 0 {(1 - high) * vdd:.6g}"]
    for net, load in (("vcp", 1), ("vref", 2), ("ibias_cp", 1), ("ibias_alf", 1), ("vpre", 1), ("vctrl", 2),
                      ("vband", 2), ("vlo", 1), ("vhi", 1), ("vmid", 1), ("vpa", 1), ("vpb", 1), ("cmp_hi", 1),
                      ("cmp_lo", 1)):
        lines.append(f"Cw_{net} {net} 0 {{{load}f * wire * cscale}}")
    return lines


def run_loop_noise(corner, fits, band, code, vlock):
    """VCTRL noise with the switches off and on, and VBAND noise of the band_dac at BAND."""
    cpu, runs = 0.0, {}
    for label, switches in (("off", False), ("on", True)):
        name = f"filter_{label}"
        lines = filter_deck(corner, fits, band, code, vlock, switches)
        lines += [".options rshunt=1e12", ".control", "set filetype=binary", "op", "let vctrl_op = v(vctrl)",
                  "print vctrl_op", noise_command("vctrl", LOOP_NOISE), "setplot noise1", "write noise.raw",
                  ".endc", ".end"]
        found, spent = corner.run(name, lines)
        cpu += spent
        vctrl, = block_fits.require(found, ["vctrl_op"], name)
        if abs(vctrl - vlock) > 5e-3:
            raise JitterError(f"{name}: VCTRL sits at {vctrl:.4f} V, not at the lock voltage {vlock:.4f} V")
        runs[label] = read_noise(corner.folder / name / "noise.raw")

    inputs = [f"Vband{index} band{index}_in 0 {bit * corner.vdd:.6g}"
              for index, bit in enumerate(block_fits.bits(band, 4))]
    lines = block_fits.band_dac_deck(corner, "ulualf band_dac noise", inputs, fast=0)
    lines += ["Vdummy dummy 0 dc 0 ac 1", ".control", "set filetype=binary",
              noise_command("vband", LOOP_NOISE), "setplot noise1", "write noise.raw", ".endc", ".end"]
    _, spent = corner.run("band_dac_noise", lines)
    cpu += spent
    runs["vband"] = read_noise(corner.folder / "band_dac_noise" / "noise.raw")
    return runs, cpu


def loop_densities(runs, duty):
    """VCTRL density of each source (V^2/Hz) with the pump's switched part weighted by DUTY, and VBAND's.

    Every device is weighted alike, d on and 1 - d off. For flicker the baseband
    weight of a switched source is d^2, so d overstates it."""
    frequencies, off = runs["off"]
    on_frequencies, on = runs["on"]
    if len(on_frequencies) != len(frequencies) or np.any(np.abs(on_frequencies / frequencies - 1) > 1e-6):
        raise JitterError("the two filter runs were made at different frequencies")
    devices = set(off) | set(on)
    zero = (np.zeros(len(frequencies)), np.zeros(len(frequencies)))
    mixed = {device: duty * on.get(device, zero)[0] + (1 - duty) * off.get(device, zero)[0] for device in devices}
    vctrl = group(mixed)
    band_frequencies, band_devices = runs["vband"]
    vband = group({device: total for device, (total, _) in band_devices.items()})
    for found in (vctrl, vband):
        found.pop("testbench", None)
    stray = set(vband) - {"band_dac"}
    if stray or "band_dac" not in vband:
        raise JitterError(f"the band_dac noise run holds sources other than the band_dac: {sorted(stray)}")
    return frequencies, vctrl, band_frequencies, vband["band_dac"]


# ==============================================================================
#  Ring gains
# ==============================================================================
def ring_gains(corner, vband, vctrl, frequency):
    """KVCO and the coarse gain of VBAND (Hz/V) of free-running transistor rings at the lock point."""
    bounds = (1.1 * frequency, 0.9 * frequency)
    cpu = 0.0
    found = {}
    for name, level, vctrls in (("gain_vband_low", vband - GAIN_STEP, [vctrl]),
                                ("gain_vband_high", vband + GAIN_STEP, [vctrl]),
                                ("gain_vctrl", vband, [vctrl - GAIN_STEP, vctrl + GAIN_STEP])):
        frequencies, _, spent = block_fits.run_rings(corner, name, level, vctrls, *bounds)
        cpu += spent
        found[name] = frequencies
    kband = (found["gain_vband_high"][0] - found["gain_vband_low"][0]) / (2 * GAIN_STEP)
    kvco = (found["gain_vctrl"][1] - found["gain_vctrl"][0]) / (2 * GAIN_STEP)
    if kband <= 0 or kvco <= 0:
        raise JitterError("the ring's frequency does not rise with VBAND and VCTRL at the lock point")
    # The kicks are planned on the transistor ring's own period, which the model's surface misses by a few MHz
    frequency = float(np.mean(found["gain_vctrl"]))
    return {"kband": kband, "kvco": kvco, "frequency": frequency, "cpu": cpu}


# ==============================================================================
#  Budget
# ==============================================================================
SOURCES = ("ring_white", "ring_flicker", "opamp", "r1", "rp", "cmp", "pump", "replica", "bias", "band_dac",
           "pfd_divider")


def budget(grid, response, ring, vctrl, vband, kvco, kband):
    """Output L of every source on GRID, shaped by the closed loop RESPONSE.

    ring: free-running white and flicker L at its own frequencies; vctrl: VCTRL
    densities by source; vband: (frequencies, density) at VBAND."""
    shaped = {
        "ring_white": noise.oscillator_side(noise.resample(ring["frequencies"], ring["white"], grid), response),
        "ring_flicker": noise.oscillator_side(noise.resample(ring["frequencies"], ring["flicker"], grid), response),
    }
    frequencies, densities = vctrl
    for name, density in densities.items():
        if name not in SOURCES:
            raise JitterError(f"no budget source {name!r}")
        open_loop = noise.voltage_phase_noise(grid, noise.resample(frequencies, density, grid), kvco)
        shaped[name] = noise.oscillator_side(open_loop, response)
    open_loop = noise.voltage_phase_noise(grid, noise.resample(*vband, grid), kband)
    shaped["band_dac"] = noise.oscillator_side(open_loop, response)
    timing = noise.detector_density(BUDGET_PFD_DIVIDER, grid, response, CARRIER)
    shaped["pfd_divider"] = noise.detector_side(np.full(len(grid), timing), 2 * np.pi * model.REFERENCE_HZ, N,
                                                response)
    missing = [name for name in SOURCES if name not in shaped]
    if missing:
        raise JitterError(f"the budget holds no {', '.join(missing)}")
    return shaped


def scaled_densities(vctrl, factor, carrier):
    """VCTRL densities of a loop whose gain is off by FACTOR on CARRIER.

    A pump current off by the factor carries a noise power that grows with the
    current by at most its square and need not fall with it, so the pump row is
    scaled by the larger of 1 and the factor squared."""
    frequencies, densities = vctrl
    if carrier not in CARRIERS:
        raise JitterError(f"no gain carrier {carrier!r}")
    if carrier == "kvco":
        return frequencies, dict(densities)
    weight = max(1.0, factor ** 2)
    return frequencies, {name: density * (weight if name in ROWS["pump"] else 1.0)
                         for name, density in densities.items()}


def allowance(grid, impedance, icp, kvco, ring, vctrl, vband, kband, factors=ALLOWANCE):
    """Budget of the trimmed loop and of each loop gain of FACTORS on each carrier, by name.

    Each entry holds the closed loop, the shaped sources, their jitters and the
    total. The trimmed loop is named TRIMMED, the others LABEL_CARRIER."""
    if TRIMMED not in factors or factors[TRIMMED] != 1.0:
        raise JitterError("the loop gains of the allowance hold no trimmed loop at 1.0")
    budgets = {}
    for label, factor in factors.items():
        if not (np.isfinite(factor) and factor > 0):
            raise JitterError(f"the loop gain factor of {label} is {factor!r}, not a positive number")
        for carrier in (("kvco",) if label == TRIMMED else CARRIERS):
            scaled_kvco = kvco * (factor if carrier == "kvco" else 1.0)
            scaled_icp = icp * (factor if carrier == "icp" else 1.0)
            response = noise.closed_loop(grid, impedance, scaled_icp, scaled_kvco, N)
            shaped = budget(grid, response, ring, scaled_densities(vctrl, factor, carrier), vband, scaled_kvco, kband)
            jitters = {name: noise.rms_jitter(grid, shaped[name], CARRIER) for name in SOURCES}
            name = label if label == TRIMMED else f"{label}_{carrier}"
            budgets[name] = {"label": label, "carrier": carrier, "factor": factor, "response": response,
                             "shaped": shaped, "jitters": jitters,
                             "total": float(np.sqrt(sum(value ** 2 for value in jitters.values())))}
    return budgets


def worst_loop(budgets, limits):
    """Name of the budget whose total lies nearest to or furthest past LIMITS (low, high)."""
    if not budgets:
        raise JitterError("no loop budget to choose the worst of")
    totals = {}
    for name, entry in budgets.items():
        if "total" not in entry:
            raise JitterError(f"the budget of {name} holds no total")
        totals[name] = entry["total"]
    name, _ = measure.worst_of(totals, *limits)
    return name


def write_spectra(path, grid, shaped, free_running, loop="the trimmed loop"):
    names = list(SOURCES)
    total = sum(shaped[name] for name in names)
    columns = [grid] + [shaped[name] for name in names] + [total, free_running]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e",
               header="offset_hz " + " ".join(names) + " total free_running_ring"
                      + "\nsingle-sideband phase noise at 5 GHz in 1/Hz, each source at the output of " + loop)


def read_spectra(path):
    """The phase-noise table of a jitter run: offsets and {column: L}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run the jitter bench first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# offset_hz "):
        raise ValueError(f"{path} does not begin with the column names")
    names = lines[0][2:].split()
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} does not hold {len(names)} finite columns")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


# ==============================================================================
#  Bench
# ==============================================================================
def bench(setup, lock, log, figure):
    point = corners.corner(setup.corner)
    folder = pathlib.Path(setup.folder)
    cpu = {}

    # Fits, and the band, code and lock voltage that a cold start leaves
    fits = model.fit_corner(setup)
    cpu["fits"] = fits["cpu_s"]
    surface = model.oscillator(fits)
    case = model.Case(n=N, name=f"cold_start_n{N}")
    start = model.cold_start(fits, case, folder / case.name)
    cpu["cold_start"] = start["cpu"]
    band, code, vlock = start["band"], start["code"], start["vlock"]
    loop = model.loop_response(fits, surface, band, code, vlock, N)
    log(f"cold start at N = {N}: band {band}, code {code}, VCTRL {vlock:.4f} V (lock point of the bench:"
        f" band {lock['band']}, {lock['vctrl']:.3f} V)")

    # Block decks at the lock point
    corner = block_fits.Corner(header=pathlib.Path(setup.header).resolve(),
                               cells=[pathlib.Path(c).resolve() for c in setup.cells],
                               folder=(folder / "noise").resolve(), vdd=setup.vdd, rscale=point["rscale"],
                               cscale=point["cscale"], name=setup.corner)
    corner.folder.mkdir(parents=True, exist_ok=True)
    kitcells.write(corner.folder / "kit_cells.spice")
    vband = fits["band_dac"]["vband_v"][band]
    expected = float(model.frequency(surface, vlock, vband)[0])
    gains = ring_gains(corner, vband, vlock, expected)
    cpu["gains"] = gains["cpu"]
    isf = run_isf(corner, vband, vlock, gains["frequency"])
    cpu["isf"] = isf["cpu"]
    log(f"impulse sensitivity at {KICKED.upper()} from {len(isf['phases'])} kicks: largest |h|"
        f" {np.max(np.abs(isf['sensitivity'])):.4g} s/C, cycle mean {np.mean(isf['sensitivity']):.4g} s/C;"
        f" half kicks within {isf['linearity'][0]:.3g} % of the full ones at {isf['linearity'][1]} phases")
    log("node offsets in the cycle (cycles after P0): "
        + ", ".join(f"{node.upper()} {isf['offsets'][node]:.4f}" for node in NODES))
    runs, cpu["ring_noise"] = run_ring_noise(corner, vlock, vband, isf["snapshots"])
    ring = ring_noise(isf, runs, CARRIER)
    loop_runs, cpu["loop_noise"] = run_loop_noise(corner, fits, band, code, vlock)
    duty = fits["pfd"]["reset_delay_s"] / model.REFERENCE_PERIOD
    frequencies, vctrl, band_frequencies, vband_density = loop_densities(loop_runs, duty)

    # Budget at the trimmed loop and at each end of the trim's allowance
    grid = noise.offsets()
    budgets = allowance(grid, model.filter_impedance(fits["alf"], grid), loop["icp"], loop["kvco"], ring,
                        (frequencies, vctrl), (band_frequencies, vband_density), gains["kband"])
    loops = {label: model.loop_response(fits, surface, band, code, vlock, N, kvco_scale=factor)
             for label, factor in ALLOWANCE.items()}
    worst = worst_loop(budgets, corners.row_limits("jitter"))
    chosen = budgets[worst]
    described = ("the trimmed loop" if chosen["label"] == TRIMMED
                 else f"{chosen['factor']:g} times the trimmed loop gain, carried by {chosen['carrier'].upper()}")
    free = noise.resample(ring["frequencies"], ring["white"] + ring["flicker"], grid)
    write_spectra(folder / "phase_noise.txt", grid, chosen["shaped"], free, described)
    jitters = chosen["jitters"]
    percent = noise.shares(jitters)
    total = chosen["total"]
    at_1mhz = float(noise.resample(ring["frequencies"], ring["white"] + ring["flicker"], [1e6, 1e6 * 1.0001])[0])

    log("random jitter is an estimate: ring sensitivity from charge kicks and device noise from .noise at held"
        " operating points, shaped by the model's linearised loop; flicker rests on BSIM-CMG's default noise"
        " parameters, since the kit's model cards leave them empty")
    log(f"reference buffer, PFD and divider: not simulated, the plan's {BUDGET_PFD_DIVIDER * 1e12:g} ps"
        " taken as white timing noise at the detector")
    log(f"CLK_OUT buffer: not in the budget; duty of the pump's switched noise {duty:.4f}")
    for label, factor in ALLOWANCE.items():
        totals = ", ".join(f"{entry['carrier'].upper()} {entry['total'] * 1e12:.3f} ps"
                           for entry in budgets.values() if entry["label"] == label)
        log(f"loop gain {factor:g} of the trimmed ({label}): bandwidth {loops[label]['bandwidth'] / 1e6:.3f} MHz,"
            f" peaking {loops[label]['peaking']:.3f} dB, random jitter with the factor on {totals}")
    log(f"worst loop {worst}: rj_rms_ps, the per-source figures, shares, rows and phase_noise.txt belong to"
        f" {described}")
    figure("rj_rms_ps", total * 1e12, ".4g")
    for label in ALLOWANCE:
        entries = {name: entry["total"] for name, entry in budgets.items() if entry["label"] == label}
        for name, value in entries.items():
            if name != label:
                figure(f"rj_rms_{name}_ps", value * 1e12, ".4g")
        _, value = measure.worst_of(entries, *corners.row_limits("jitter"))
        figure(f"rj_rms_{label}_ps", value * 1e12, ".4g")
        figure(f"bw_{label}_mhz", loops[label]["bandwidth"] / 1e6, ".4g")
        figure(f"peaking_{label}_db", loops[label]["peaking"], ".3g")
    figure(f"worst_{worst}", 1, "d")
    for name in SOURCES:
        figure(f"rj_{name}_ps", jitters[name] * 1e12, ".4g")
    for name in SOURCES:
        figure(f"share_{name}_pct", percent[name], ".3g")
    for row, members in ROWS.items():
        figure(f"rj_row_{row}_ps", np.sqrt(sum(jitters[name] ** 2 for name in members)) * 1e12, ".4g")
    figure("dominant_" + noise.dominant(jitters), 1, "d")
    figure("ring_free_running_1mhz_dbc", 10 * np.log10(at_1mhz), ".4g")
    figure("ring_white_constant_s", ring["constant"], ".4g")
    figure("ring_symmetry_pct", ring["symmetry_pct"], ".3g")
    figure("isf_kicks", len(isf["phases"]), "d")
    figure("isf_linearity_pct", isf["linearity"][0], ".3g")
    figure("isf_h_max", float(np.max(np.abs(isf["sensitivity"]))), ".4g")
    figure("isf_h_mean", float(np.mean(isf["sensitivity"])), ".4g")
    figure("ring_hz", isf["frequency"], ".6g")
    figure("bandwidth_mhz", loop["bandwidth"] / 1e6, ".4g")
    figure("peaking_db", loop["peaking"], ".3g")
    figure("kvco_ghz_per_v", loop["kvco"] / 1e9, ".4g")
    figure("kvco_ring_ghz_per_v", gains["kvco"] / 1e9, ".4g")
    figure("kband_ghz_per_v", gains["kband"] / 1e9, ".4g")
    figure("icp_ua", loop["icp"] * 1e6, ".4g")
    figure("pump_duty", duty, ".4g")
    figure("band", band, "d")
    figure("code", code, "d")
    figure("vlock_v", vlock, ".4f")
    for name, value in cpu.items():
        figure(f"{name}_cpu_s", value, ".4g")
    return {"jitters": jitters, "total": total, "worst": worst}

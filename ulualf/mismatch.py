# ==============================================================================
#  mismatch.py
#  Static phase error of the pump path over mismatch seeds
# ==============================================================================

import concurrent.futures
import pathlib
import re

import numpy as np

from . import measure, pump, spice

SEEDS          = tuple(range(1, 21))
SIGMA_ONE_FIN  = 10e-3  # V of threshold at one fin, scaled by 1 / sqrt(nfin x nf)
BLOCKS         = ("pfd", "cp", "alf", "bias")
SEED_SPAN      = 9e-12  # s of source shift each side of the nominal zero
PARALLEL       = 2


class MismatchError(measure.MeasurementError):
    pass


# ==============================================================================
#  Statistics
# ==============================================================================
def phase_error(offsets):
    """|mean| + 3 sigma of the zero-charge offsets, sigma the sample deviation. Returns (figure, mean, sigma)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2:
        raise MismatchError("the statistic needs the offsets of two seeds or more")
    if not np.all(np.isfinite(offsets)):
        raise MismatchError("an offset is not finite")
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


def worst_seed(seeds, offsets):
    """The seed whose offset lies furthest from zero, and that offset."""
    seeds = list(seeds)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(seeds) != len(offsets) or len(seeds) == 0:
        raise MismatchError("one offset for each seed")
    if not np.all(np.isfinite(offsets)):
        raise MismatchError("an offset is not finite")
    index = int(np.argmax(np.abs(offsets)))
    return seeds[index], float(offsets[index])


# ==============================================================================
#  Netlists
# ==============================================================================
def logical_lines(text):
    """Lines with continuations joined and comments ('*' lines, '$' and ';' tails) dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """Every .subckt of the files, by lower-case name: (name, header words, body lines)."""
    table, current = {}, None
    for path in paths:
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise MismatchError(f"subcircuit {current[0]} has no .ends")
                current = (words[1], words[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise MismatchError(".ends without .subckt")
                table[current[0].lower()] = current
                current = None
            elif current is not None:
                current[2].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current[0]} has no .ends")
    return table


def device_sigma(words):
    """Threshold sigma of a device line: SIGMA_ONE_FIN / sqrt(nfin x nf), nf 1 unless given."""
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    if "nfin" not in values:
        raise MismatchError(f"device {words[0]} gives no nfin")
    try:
        fins = float(values["nfin"]) * float(values.get("nf", 1))
    except ValueError as exc:
        raise MismatchError(f"device {words[0]} has a fin count that is not a number") from exc
    if fins <= 0:
        raise MismatchError(f"device {words[0]} has no fins")
    return SIGMA_ONE_FIN / np.sqrt(fins)


def unique_copy(table, name, tag, rng, out, draws):
    """NAME copied as NAME__TAG with a delvtrand drawn for each transistor, each instance of a
    subcircuit below it copied again under a tag of its own. Returns the copy's name."""
    if name.lower() not in table:
        raise MismatchError(f"no subcircuit {name} in the cell netlists")
    original, header, body = table[name.lower()]
    copy = f"{original}__{tag}"
    lines = [" ".join([".subckt", copy, *header])]
    for line in body:
        words = line.split()
        first = words[0][0].upper()
        if first == "N":
            shift = rng.normal(0.0, device_sigma(words))
            draws.append((f"{copy}.{words[0]}", shift))
            words.append(f"delvtrand={shift:.6e}")
        elif first == "X":
            names = [index for index, word in enumerate(words[1:], start=1) if "=" not in word]
            target = words[names[-1]]
            if target.lower() in table:
                words[names[-1]] = unique_copy(table, target, f"{tag}_{words[0]}", rng, out, draws)
        elif first == "M":
            raise MismatchError(f"device {words[0]} in {original} is not a BSIM-CMG instance (N...)")
        lines.append(" ".join(words))
    lines.append(f".ends {copy}")
    out.append("\n".join(lines))
    return copy


def write_sample(cells, seed, path):
    """The pump path's blocks with their own threshold draws from SEED, into PATH.

    Returns the subcircuit of each block and the draws, (device, volts) in netlist order."""
    table = subcircuits(cells)
    rng = np.random.default_rng(seed)
    out, draws, names = [], [], {}
    for block in BLOCKS:
        names[block] = unique_copy(table, f"ulualf_{block}", f"s{seed}", rng, out, draws)
    if not draws:
        raise MismatchError("the blocks hold no transistor")
    header = f"* Generated by ulualf/mismatch.py: delvtrand from numpy default_rng({seed})"
    pathlib.Path(path).write_text("\n\n".join([header, *out]) + "\n")
    return names, draws


# ==============================================================================
#  Bench
# ==============================================================================
def seed_run(corner, cells, ring_cin, vstart, code, seed, shifts, guess, logic):
    """Zero-charge offset of one seed, its balance started from the nominal one in GUESS.

    Returns (seed, result, message), the message empty unless the search failed."""
    path_file = corner.folder / f"sample_s{seed}.spice"
    names, draws = write_sample(cells, seed, path_file)
    path = pump.Path(corner=corner, vstart=vstart, ring_cin=ring_cin, code=code, cells=names,
                     extra_includes=[path_file], label=f"_s{seed}")
    state, cpu = pump.balance(path, guess)
    try:
        found = pump.search(path, f"search_s{seed}", shifts, state, logic)
    except pump.PumpError as exc:
        return seed, {"offsets": [], "charges": [], "cpu": cpu, "devices": len(draws)}, str(exc)
    return seed, dict(found, cpu=cpu + found["cpu"], devices=len(draws)), ""


def bench(setup, lock, log, figure, cpu_seconds):
    began = cpu_seconds()
    corner = pump.corner_of(setup, pathlib.Path(setup.folder) / "mismatch")

    # The lowest code that the trim leaves, where fixed charges and the DAC's mismatch weigh most
    codes, _, ring_cpu = pump.find_codes(corner, lock, log, figure)
    code = codes.low
    cin, vband, _ = pump.ring_load(corner, lock)
    log(f"sigma {SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin x nf) on every transistor of {', '.join(BLOCKS)};"
        f" seeds {SEEDS[0]} to {SEEDS[-1]} of numpy default_rng; code {code}; ring load {cin * 1e15:.2f} fF;"
        f" rings and bias {ring_cpu:.1f} s CPU")

    # Nominal
    nominal_path = pump.Path(corner=corner, vstart=lock["vctrl"], ring_cin=cin, code=code)
    state, _ = pump.balance(nominal_path)
    logic, _ = pump.idle_logic(corner, state)
    nominal = pump.search(nominal_path, "search_nominal", pump.SEARCH_SHIFTS, state, logic)
    log(f"nominal: zero-charge offset {nominal['zero'] * 1e12:.3f} ps, slope {nominal['slope'] * 1e6:.2f} uA,"
        f" {cpu_seconds() - began:.1f} s CPU with the ring load")

    # Seeds, two runs at a time
    shifts = (nominal["shift"] - SEED_SPAN, nominal["shift"] + SEED_SPAN)
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(seed_run, corner, setup.cells, cin, lock["vctrl"], code, seed, shifts, state, logic)
                for seed in SEEDS]
        for seed, job in zip(SEEDS, jobs):
            try:
                seed, found, problem = job.result()
            except (spice.SimulationFailed, measure.MeasurementError) as exc:
                failed.append(seed)
                log(f"seed {seed}: failed, {exc}")
                continue
            points = ", ".join(f"{o * 1e12:.2f} ps {q * 1e15:.4f} fC" for o, q in zip(found["offsets"],
                                                                                   found["charges"]))
            if problem:
                failed.append(seed)
                log(f"seed {seed}: failed, {problem} ({points})")
                continue
            results[seed] = found
            log(f"seed {seed}: zero-charge offset {found['zero'] * 1e12:.3f} ps ({points}), {found['devices']}"
                f" devices, {found['cpu']:.1f} s CPU")

    figure("code", code, "d")
    figure("failed_seeds", len(failed), "d")
    figure("nominal_offset_ps", nominal["zero"] * 1e12, ".4g")
    figure("seeds", len(results), "d")
    figure("sigma_mv_one_fin", SIGMA_ONE_FIN * 1e3, ".3g")
    if len(results) >= 2:
        seeds = sorted(results)
        offsets = [results[seed]["zero"] for seed in seeds]
        value, mean, sigma = phase_error(offsets)
        worst, offset = worst_seed(seeds, offsets)
        figure("phase_error_ps", value * 1e12, ".4g")
        figure("mean_ps", mean * 1e12, ".4g")
        figure("sigma_ps", sigma * 1e12, ".4g")
        figure("worst_seed", worst, "d")
        figure("worst_seed_offset_ps", offset * 1e12, ".4g")
    figure("cpu_s", cpu_seconds() - began, ".4g")
    if failed:
        raise MismatchError(f"seeds {', '.join(map(str, failed))} gave no zero-charge offset with the right sign")

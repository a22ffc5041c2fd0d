# ==============================================================================
#  test_mismatch.py
#  Mismatch statistics, sample netlists and the bench's code
# ==============================================================================

import concurrent.futures
import os
import types

import numpy as np
import pytest

from ulualf import mismatch, pump, spice
from ulualf.corners import ROOT


# ---- statistics ------------------------------------------------------------------
def test_mean_and_three_sigma_of_known_offsets():
    offsets = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-12  # mean 4 ps, sample sigma 2.582 ps
    value, mean, sigma = mismatch.phase_error(offsets)
    assert mean == pytest.approx(4e-12)
    assert sigma == pytest.approx(np.sqrt(20 / 3) * 1e-12)
    assert value == pytest.approx(4e-12 + 3 * np.sqrt(20 / 3) * 1e-12)


def test_a_negative_mean_counts_by_its_size():
    value, mean, _ = mismatch.phase_error(np.array([-1.0, -3.0, -5.0, -7.0]) * 1e-12)
    assert mean == pytest.approx(-4e-12)
    assert value == pytest.approx(4e-12 + 3 * np.sqrt(20 / 3) * 1e-12)


@pytest.mark.parametrize("seeds, offsets", [([3, 8, 5], [1e-12, -9e-12, 4e-12]), ([8, 3, 5], [-9e-12, 1e-12, 4e-12]),
                                            ([5, 3, 8], [4e-12, 1e-12, -9e-12])])
def test_the_worst_seed_is_found_in_any_order(seeds, offsets):
    assert mismatch.worst_seed(seeds, offsets) == (8, -9e-12)


@pytest.mark.parametrize("bad", [[], [1e-12], [1e-12, np.nan]])
def test_missing_or_garbled_offsets_raise(bad):
    with pytest.raises(mismatch.MismatchError):
        mismatch.phase_error(bad)


def test_seeds_and_offsets_of_unequal_length_raise():
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst_seed([1, 2], [1e-12])


# ---- sample netlists -----------------------------------------------------------
CELLS = [ROOT / "ip" / f"ulualf_{block}.spice" for block in ("pfd", "cp", "alf", "bias")]


def test_every_transistor_gets_its_own_draw(tmp_path):
    names, draws = mismatch.write_sample(CELLS, 3, tmp_path / "sample.spice")
    text = (tmp_path / "sample.spice").read_text()
    assert names["pfd"] == "ulualf_pfd__s3"
    # The detector's channel and the pump's bit select are placed more than once, so each instance has a copy
    assert text.count(".subckt ulualf_pfd_channel__") == 2
    assert text.count(".subckt ulualf_cp_select__") == 6
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == len(draws) and all("delvtrand=" in line for line in devices)
    assert len({name for name, _ in draws}) == len(draws)
    assert len({shift for _, shift in draws}) == len(draws)


def test_the_draws_follow_the_stated_sigma_and_seed(tmp_path):
    _, first = mismatch.write_sample(CELLS, 7, tmp_path / "first.spice")
    _, again = mismatch.write_sample(CELLS, 7, tmp_path / "again.spice")
    _, other = mismatch.write_sample(CELLS, 8, tmp_path / "other.spice")
    assert first == again and first != other
    table = mismatch.subcircuits(CELLS)
    line = next(line for line in table["ulualf_cp"][2] if line.startswith("Nsink5"))
    assert mismatch.device_sigma(line.split()) == pytest.approx(10e-3 / 8)
    line = next(line for line in table["ulualf_alf"][2] if line.startswith("Nout_p"))
    assert mismatch.device_sigma(line.split()) == pytest.approx(10e-3 / np.sqrt(400))
    scaled = [shift / mismatch.device_sigma(next(line for body in (b[2] for b in table.values()) for line in body
                                                 if line.split()[0] == name.split(".")[-1]).split())
              for name, shift in first]
    assert 0.8 < np.std(scaled) < 1.2


@pytest.mark.parametrize("text", [".subckt ulualf_pfd A\nN1 a b c d nmos_lvt l=21n\n.ends\n",
                                  ".subckt ulualf_pfd A\nN1 a b c d nmos_lvt l=21n nfin=2\n",
                                  ".subckt ulualf_pfd A\nM1 a b c d nmos_lvt l=21n nfin=2\n.ends\n"])
def test_garbled_netlists_raise(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text + "".join(f".subckt ulualf_{b} A\nN1 a b c d nmos_lvt l=21n nfin=1\n.ends\n"
                                   for b in ("cp", "alf", "bias")))
    with pytest.raises(mismatch.MismatchError):
        mismatch.write_sample([path], 1, tmp_path / "sample.spice")


def test_a_missing_block_raises(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.write_sample(CELLS[:2], 1, tmp_path / "sample.spice")


# ---- CPU of one run ----------------------------------------------------------------
STAND_IN = """#!/usr/bin/env python3
import sys, time
first = open(sys.argv[2]).readline().split()
began = time.process_time()
while time.process_time() - began < float(first[1]):
    pass
print("burned =", first[1])
sys.exit(int(first[2]))
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(STAND_IN)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_each_run_counts_its_own_cpu_while_another_runs(stand_in):
    burns = (0.2, 0.6)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, f"* {burn} 0\n", stand_in / f"run{index}", "deck")
                for index, burn in enumerate(burns)]
        results = [job.result() for job in jobs]
    for burn, (found, _, cpu) in zip(burns, results):
        assert found["burned"] == pytest.approx(burn)
        assert burn <= cpu < burn + 0.15


def test_a_failed_run_keeps_its_cpu(stand_in):
    with pytest.raises(spice.SimulationFailed) as failure:
        spice.run("* 0.1 1\n", stand_in / "run", "deck")
    assert 0.1 <= failure.value.cpu < 0.25


# ---- the bench at the lowest code, around stand-in runs ------------------------------
def test_the_seeds_run_at_the_lowest_code(monkeypatch):
    codes = pump.TrimmedCodes(17, 44, {}, {})
    seen = []
    monkeypatch.setattr(pump, "corner_of", lambda setup, folder: None)
    monkeypatch.setattr(pump, "find_codes", lambda corner, lock, log, figure, extra=None: (codes, {}, 1.0))
    monkeypatch.setattr(pump, "ring_load", lambda corner, lock: (8e-15, 0.43, 0.0))
    monkeypatch.setattr(pump, "balance", lambda path, guess=None: (seen.append(path.code) or {"vctrl": 0.3}, 0.0))
    monkeypatch.setattr(pump, "idle_logic", lambda corner, state: ({}, 0.0))
    monkeypatch.setattr(pump, "search", lambda path, *args, **kwargs: (seen.append(path.code) or
                                                                       {"zero": 1e-12, "slope": 40e-6, "shift": 0.0}))

    def seed_run(corner, cells, ring_cin, vstart, code, seed, shifts, guess, logic):
        seen.append(code)
        return seed, {"zero": (seed - 10) * 1e-13, "offsets": [], "charges": [], "cpu": 0.0, "devices": 1}, ""

    monkeypatch.setattr(mismatch, "seed_run", seed_run)
    printed = {}
    mismatch.bench(types.SimpleNamespace(folder="unused", cells=[]), {"band": 9, "vctrl": 0.338},
                   lambda message: None, lambda name, value, fmt="": printed.__setitem__(name, value), lambda: 0.0)
    assert set(seen) == {17} and len(seen) == 2 + len(mismatch.SEEDS)
    assert printed["code"] == 17 and printed["seeds"] == len(mismatch.SEEDS)
    offsets = [(seed - 10) * 1e-13 for seed in mismatch.SEEDS]
    assert printed["phase_error_ps"] == pytest.approx(mismatch.phase_error(offsets)[0] * 1e12)

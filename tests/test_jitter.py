# ==============================================================================
#  test_jitter.py
#  Noise budget, charge kicks and loop shaping on known answers
# ==============================================================================

import numpy as np
import pytest

from ulualf import jitter, noise
from ulualf.measure import MeasurementError

F0 = 5e9
GRID = noise.offsets()


# ---- integrated jitter ----------------------------------------------------------
def test_flat_profile_gives_the_closed_form_jitter():
    ssb = np.full(len(GRID), 1e-10)  # -100 dBc/Hz
    expected = np.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * np.pi * F0)
    assert noise.rms_jitter(GRID, ssb, F0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.5016e-12, rel=1e-4)


def test_free_running_profile_gives_the_closed_form_jitter():
    ssb = 1e-9 * (1e6 / GRID) ** 2  # -90 dBc/Hz at 1 MHz, falling 20 dB a decade
    integral = 1e-9 * 1e12 * (1 / 1e4 - 1 / 1e8)
    assert noise.rms_jitter(GRID, ssb, F0) == pytest.approx(np.sqrt(2 * integral) / (2 * np.pi * F0), rel=1e-9)


def test_band_edges_between_points_are_interpolated():
    frequencies = np.array([1e3, 1e5, 1e7, 1e9])
    assert noise.integrate(frequencies, np.full(4, 2.0), (1e4, 1e8)) == pytest.approx(2 * (1e8 - 1e4))


@pytest.mark.parametrize("frequencies, density, band", [
    ([1e4, 1e6, 1e8], [1.0, np.nan, 1.0], noise.BAND),
    ([1e4, 1e6, 1e8], [1.0, -1.0, 1.0], noise.BAND),
    ([1e4, 1e6], [1.0, 1.0, 1.0], noise.BAND),
    ([1e4, 1e8, 1e6], [1.0, 1.0, 1.0], noise.BAND),
    ([1e5, 1e6, 1e8], [1.0, 1.0, 1.0], noise.BAND),
    ([1e4], [1.0], noise.BAND),
])
def test_garbled_spectra_are_refused(frequencies, density, band):
    with pytest.raises(MeasurementError):
        noise.integrate(frequencies, density, band)


# ---- shares -----------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_shares_add_in_power_in_both_orders(first, second):
    jitters = {"ring": first, "pump": second}
    percent = noise.shares(jitters)
    assert percent["ring"] == pytest.approx(100 * first ** 2 / 25)
    assert percent["pump"] == pytest.approx(100 * second ** 2 / 25)
    assert noise.dominant(jitters) == ("pump" if second > first else "ring")


@pytest.mark.parametrize("jitters", [{}, {"a": -1.0}, {"a": np.nan}, {"a": 0.0, "b": 0.0}])
def test_shares_refuse_bad_sources(jitters):
    with pytest.raises(MeasurementError):
        noise.shares(jitters)


# ---- loop shaping -----------------------------------------------------------------
def first_order(cutoff, frequencies=GRID):
    """A real filter impedance R gives H = 1 / (1 + j f / fc) with fc = ICP R KVCO / (2 pi N)."""
    icp, kvco, n = 60e-6, 2e9, 16
    resistance = 2 * np.pi * cutoff * n / (icp * kvco)
    return noise.closed_loop(frequencies, np.full(len(frequencies), resistance + 0j), icp, kvco, n)


def test_closed_loop_of_a_known_first_order_response():
    cutoff = 9e6
    response = first_order(cutoff, np.array([1e4, cutoff, 1e9]))
    assert abs(response[0]) == pytest.approx(1, abs=1e-6)
    assert abs(response[1]) ** 2 == pytest.approx(0.5, rel=1e-9)
    assert np.angle(response[1]) == pytest.approx(-np.pi / 4, rel=1e-9)


def test_oscillator_side_is_high_passed_by_the_loop():
    cutoff = 9e6
    response = first_order(cutoff)
    a = 1e3
    shaped = noise.oscillator_side(a / GRID ** 2, response)
    assert shaped == pytest.approx(a / (GRID ** 2 + cutoff ** 2), rel=1e-9)
    integral = a / cutoff * (np.arctan(1e8 / cutoff) - np.arctan(1e4 / cutoff))
    assert noise.integrate(GRID, shaped) == pytest.approx(integral, rel=2e-3)


def test_detector_side_is_low_passed_and_multiplied_by_n():
    cutoff = 9e6
    response = first_order(cutoff, np.array([1e4, cutoff]))
    shaped = noise.detector_side(np.array([2e-30, 2e-30]), 2 * np.pi * 312.5e6, 16, response)
    gain = (2 * np.pi * 312.5e6 * 16) ** 2 * 2e-30 / 2
    assert shaped[0] == pytest.approx(gain, rel=1e-6)
    assert shaped[1] == pytest.approx(gain / 2, rel=1e-9)


def test_detector_density_gives_back_its_jitter():
    response = first_order(9e6)
    density = noise.detector_density(0.5e-12, GRID, response, F0)
    shaped = noise.detector_side(np.full(len(GRID), density), 2 * np.pi * F0 / 16, 16, response)
    assert noise.rms_jitter(GRID, shaped, F0) == pytest.approx(0.5e-12, rel=1e-9)


def test_voltage_noise_through_the_oscillator_gain():
    ssb = noise.voltage_phase_noise(np.array([1e6, 2e6]), np.array([1e-16, 1e-16]), 2e9)
    assert ssb == pytest.approx([4e18 * 1e-16 / 2e12, 4e18 * 1e-16 / 8e12])


def test_shaping_refuses_mismatched_inputs():
    with pytest.raises(MeasurementError):
        noise.oscillator_side(np.ones(3), np.ones(4))
    with pytest.raises(MeasurementError):
        noise.closed_loop(GRID, np.ones(len(GRID)), -1e-6, 2e9, 16)


# ---- oscillator ---------------------------------------------------------------------
def test_constant_sensitivity_gives_the_phase_noise_constant():
    h0, white, k = 2e3, 4e-23, 1e-17
    frequencies = np.array([1e5, 1e6])
    phases = 64
    sensitivity = np.full((1, phases), h0)
    whites = np.full((1, phases), white)
    flicker = np.broadcast_to(k / frequencies, (1, 1, phases, 2))
    white_ssb, flicker_ssb, constant = noise.oscillator_noise(frequencies, F0, sensitivity, whites, flicker)
    assert constant == pytest.approx(h0 ** 2 * white / 2)
    assert white_ssb == pytest.approx(F0 ** 2 * constant / frequencies ** 2)
    assert flicker_ssb == pytest.approx(F0 ** 2 * h0 ** 2 * k / frequencies / (2 * frequencies ** 2))


def test_sensitivity_of_zero_mean_converts_no_flicker():
    x = np.arange(64) / 64
    sensitivity = np.array([1e3 * np.sin(2 * np.pi * x)])
    frequencies = np.array([1e5, 1e6])
    flicker = np.broadcast_to(1e-17 / frequencies, (1, 1, 64, 2))
    white_ssb, flicker_ssb, constant = noise.oscillator_noise(frequencies, F0, sensitivity, np.full((1, 64), 1e-23),
                                                              flicker)
    assert flicker_ssb[0] == pytest.approx(0, abs=1e-12 * white_ssb[0])
    assert constant == pytest.approx(1e6 / 2 * 1e-23 / 2)


def test_oscillator_noise_refuses_bad_shapes():
    with pytest.raises(MeasurementError):
        noise.oscillator_noise([1e5, 1e6], F0, np.ones((2, 8)), np.ones((2, 7)), np.ones((2, 1, 8, 2)))
    with pytest.raises(MeasurementError):
        noise.oscillator_noise([1e5, 1e6], F0, np.ones((1, 8)), -np.ones((1, 8)), np.ones((1, 1, 8, 2)))


def test_periodic_interpolation_wraps_around_the_cycle():
    values = noise.periodic([0.1, 0.6], [1.0, 3.0], [0.1, 0.35, 0.85, 0.0])
    assert values == pytest.approx([1.0, 2.0, 2.0, 1.4])


# ---- charge kicks -------------------------------------------------------------------
def kicked_sine(amplitude, offset, charge=1e-16, kicks=20, spacing=2.3, step=1e-12):
    """A sine at 5 GHz and a copy whose phase jumps by h(x) q at each kick, h = offset + amplitude sin 2 pi x."""
    period = 1 / F0
    time = np.arange(0, (4 + spacing * (kicks + 1)) * period, step)
    times = (3 + spacing * np.arange(kicks)) * period + 0.37e-12
    shift, advance, phases = 0.0, np.zeros_like(time), []
    for moment in times:
        phase = np.mod((moment + shift) / period, 1.0)
        phases.append(phase)
        shift += (offset + amplitude * np.sin(2 * np.pi * phase)) * charge
        advance[time >= moment] = shift
    reference = np.sin(2 * np.pi * F0 * time)
    kicked = np.sin(2 * np.pi * F0 * (time + advance))
    return time, kicked, reference, times, np.full(kicks, charge), np.array(phases)


@pytest.mark.parametrize("amplitude, offset", [(3e3, 500.0), (-3e3, -500.0)])
def test_kicks_recover_a_known_sinusoidal_sensitivity(amplitude, offset):
    time, kicked, reference, times, charges, phases = kicked_sine(amplitude, offset)
    found = noise.kick_sensitivity(time, kicked, reference, times, charges)
    assert found["phases"] == pytest.approx(phases, abs=1e-6)
    expected = offset + amplitude * np.sin(2 * np.pi * phases)
    assert found["sensitivity"] == pytest.approx(expected, abs=1e-3 * abs(amplitude))
    assert found["period"] == pytest.approx(1 / F0, rel=1e-9)


def test_kicks_read_a_late_copy_as_negative():
    time, kicked, reference, times, charges, _ = kicked_sine(0.0, 800.0)
    found = noise.kick_sensitivity(time, reference, kicked, times, charges)
    assert found["sensitivity"] == pytest.approx(np.full(len(times), -800.0), rel=1e-3)


def test_kicks_too_close_or_without_a_reference_are_refused():
    time, kicked, reference, times, charges, _ = kicked_sine(3e3, 0.0)
    with pytest.raises(MeasurementError):
        noise.kick_sensitivity(time, kicked, reference, times[:1] + [0, 0.5 / F0], charges[:2])
    with pytest.raises(MeasurementError):
        noise.kick_sensitivity(time, kicked, reference[:-1], times, charges)
    with pytest.raises(MeasurementError):
        noise.kick_sensitivity(time, kicked, reference, times, charges * 0)
    flat = np.zeros_like(reference)
    with pytest.raises(MeasurementError):
        noise.kick_sensitivity(time, kicked, flat, times, charges)


def test_half_kicks_are_compared_at_their_own_phase():
    plan = jitter.kick_plan(F0)
    charges = np.array([q for _, q, _ in plan])
    phases = np.array([p for _, _, p in plan]) + np.where(charges < charges.max(), 0.004, 0.0)
    curve = 2e3 * np.sin(2 * np.pi * phases)
    found = {"sensitivity": curve.copy(), "phases": phases}
    worst, compared = jitter.linearity(found, plan)
    assert compared == 8
    assert worst < 1.0
    found["sensitivity"][charges < charges.max()] *= 1.5
    assert jitter.linearity(found, plan)[0] > 20


def test_kick_plan_keeps_kicks_apart_and_halves_every_third():
    plan = jitter.kick_plan(F0)
    times = np.array([t for t, _, _ in plan])
    assert len(plan) == 32
    assert np.min(np.diff(times)) * F0 > 1.5
    assert sum(q < jitter.KICK_CHARGE for _, q, _ in plan) == 8


# ---- sources and tables ---------------------------------------------------------------
@pytest.mark.parametrize("device, source", [
    ("n.xalf.nin_minus", "opamp"), ("r.xalf.r1", "r1"), ("r.xalf.rp", "rp"),
    ("n.xcp.nreplica_source", "replica"), ("n.xcp.xselect5.npass_n", "pump"), ("n.xcp.nsink5", "pump"),
    ("n.xbias.nreference", "bias"), ("r.xdac.r05", "band_dac"), ("n.xcmp.nin", "cmp"),
    ("rband0", None), ("n.xring.xstage0.npa", None),
])
def test_devices_fall_into_their_budget_source(device, source):
    assert jitter.source_of(device) == source


def test_spectra_table_round_trip(tmp_path):
    shaped = {name: np.full(len(GRID), 1e-12 * (index + 1)) for index, name in enumerate(jitter.SOURCES)}
    path = tmp_path / "phase_noise.txt"
    jitter.write_spectra(path, GRID, shaped, np.full(len(GRID), 1e-9))
    grid, columns = jitter.read_spectra(path)
    assert grid == pytest.approx(GRID)
    assert columns["pump"] == pytest.approx(shaped["pump"])
    assert columns["total"] == pytest.approx(sum(shaped.values()))


@pytest.mark.parametrize("text", ["", "1 2 3\n", "# offset_hz a b\n1 2\n3 4\n", "# offset_hz a\n1 nan\n2 3\n"])
def test_garbled_spectra_tables_are_refused(tmp_path, text):
    path = tmp_path / "phase_noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        jitter.read_spectra(path)


def test_missing_spectra_table_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.read_spectra(tmp_path / "phase_noise.txt")


# ---- trim's allowance ---------------------------------------------------------------
ICP, KVCO, CUTOFF = 64e-6, 2e9, 9e6


def allowance_inputs(white=1e4, opamp=0.0):
    """A first-order loop at CUTOFF, a ring of white L = WHITE / f^2 and a flat op-amp density at VCTRL."""
    resistance = 2 * np.pi * CUTOFF * jitter.N / (ICP * KVCO)
    impedance = np.full(len(GRID), resistance + 0j)
    ring = {"frequencies": GRID, "white": white / GRID ** 2, "flicker": np.zeros(len(GRID))}
    vctrl = (GRID, {name: np.full(len(GRID), opamp if name == "opamp" else 0.0)
                    for name in ("opamp", "r1", "rp", "cmp", "pump", "replica", "bias")})
    vband = (GRID, np.zeros(len(GRID)))
    return impedance, ring, vctrl, vband


def lorentzian_jitter(scale, cutoff):
    """Jitter of L = SCALE / (f^2 + cutoff^2) over the band, in closed form."""
    integral = scale / cutoff * (np.arctan(1e8 / cutoff) - np.arctan(1e4 / cutoff))
    return np.sqrt(2 * integral) / (2 * np.pi * jitter.CARRIER)


def test_the_allowance_moves_the_ring_part_with_the_loop_gain():
    impedance, ring, vctrl, vband = allowance_inputs()
    budgets = jitter.allowance(GRID, impedance, ICP, KVCO, ring, vctrl, vband, 5e9)
    assert sorted(budgets) == ["gain_0p73_icp", "gain_0p73_kvco", "gain_1p34_icp", "gain_1p34_kvco", "trimmed"]
    for name, entry in budgets.items():
        cutoff = entry["factor"] * CUTOFF
        assert abs(entry["response"][np.argmin(abs(GRID - cutoff))]) ** 2 == pytest.approx(0.5, rel=0.05)
        assert entry["jitters"]["ring_white"] == pytest.approx(lorentzian_jitter(1e4, cutoff), rel=2e-3)
        assert entry["jitters"]["pfd_divider"] == pytest.approx(0.5e-12, rel=1e-9)
    trimmed = budgets["trimmed"]["total"]
    assert budgets["gain_1p34_kvco"]["total"] < 0.95 * trimmed < 0.95 ** 2 * budgets["gain_0p73_kvco"]["total"]
    assert jitter.worst_loop(budgets, (-np.inf, 5)) in ("gain_0p73_kvco", "gain_0p73_icp")


def test_a_weak_pump_leaves_the_filter_noise_less_suppressed():
    density = 1e-16
    impedance, ring, vctrl, vband = allowance_inputs(white=0.0, opamp=density)
    budgets = jitter.allowance(GRID, impedance, ICP, KVCO, ring, vctrl, vband, 5e9)
    for factor, label in ((0.73, "gain_0p73"), (1.34, "gain_1p34")):
        scale = KVCO ** 2 * density / 2
        on_kvco = budgets[f"{label}_kvco"]["jitters"]["opamp"]
        on_icp = budgets[f"{label}_icp"]["jitters"]["opamp"]
        assert on_kvco == pytest.approx(lorentzian_jitter(factor ** 2 * scale, factor * CUTOFF), rel=2e-3)
        assert on_icp == pytest.approx(lorentzian_jitter(scale, factor * CUTOFF), rel=2e-3)
    assert budgets["gain_0p73_icp"]["total"] > budgets["gain_0p73_kvco"]["total"]
    assert budgets["gain_1p34_kvco"]["total"] > budgets["gain_1p34_icp"]["total"]
    assert jitter.worst_loop(budgets, (-np.inf, 5)) == "gain_0p73_icp"


@pytest.mark.parametrize("factor, carrier, weight", [(1.34, "icp", 1.34 ** 2), (0.73, "icp", 1.0),
                                                     (1.34, "kvco", 1.0), (0.73, "kvco", 1.0)])
def test_the_pump_row_grows_with_a_strong_pump_only(factor, carrier, weight):
    densities = {name: np.ones(3) for name in ("opamp", "pump", "replica", "bias", "r1")}
    _, scaled = jitter.scaled_densities((np.arange(1.0, 4.0), densities), factor, carrier)
    for name in ("pump", "replica", "bias"):
        assert scaled[name] == pytest.approx(np.full(3, weight))
    assert scaled["opamp"] == pytest.approx(np.ones(3)) and scaled["r1"] == pytest.approx(np.ones(3))


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_the_worst_loop_is_picked_in_both_orders(first, second):
    budgets = {"trimmed": {"total": first * 1e-12}, "gain_0p73_kvco": {"total": second * 1e-12}}
    expected = "gain_0p73_kvco" if second > first else "trimmed"
    assert jitter.worst_loop(budgets, (-np.inf, 5e-12)) == expected
    assert jitter.worst_loop({name: {"total": entry["total"] * 2} for name, entry in budgets.items()},
                             (-np.inf, 5e-12)) == expected


@pytest.mark.parametrize("budgets", [{}, {"trimmed": {}}, {"trimmed": {"total": np.nan}},
                                     {"trimmed": {"total": 3e-12}, "gain_1p34_icp": {"total": np.inf}}])
def test_the_worst_loop_refuses_missing_or_garbled_totals(budgets):
    with pytest.raises((jitter.JitterError, MeasurementError)):
        jitter.worst_loop(budgets, (-np.inf, 5e-12))


@pytest.mark.parametrize("factors", [{"gain_0p73": 0.73, "gain_1p34": 1.34}, {"trimmed": 1.1},
                                     {"trimmed": 1.0, "gain_0p73": np.nan}, {"trimmed": 1.0, "gain_1p34": -1.34},
                                     {"trimmed": 1.0, "gain_0p73": 0.0}])
def test_the_allowance_refuses_garbled_factors(factors):
    impedance, ring, vctrl, vband = allowance_inputs()
    with pytest.raises((jitter.JitterError, MeasurementError)):
        jitter.allowance(GRID, impedance, ICP, KVCO, ring, vctrl, vband, 5e9, factors)


def test_the_allowance_refuses_a_garbled_density():
    impedance, ring, vctrl, vband = allowance_inputs(opamp=1e-16)
    vctrl[1]["opamp"][5] = np.nan
    with pytest.raises(MeasurementError):
        jitter.allowance(GRID, impedance, ICP, KVCO, ring, vctrl, vband, 5e9)
    with pytest.raises(jitter.JitterError):
        jitter.scaled_densities(vctrl, 1.34, "code")

# ==============================================================================
#  trim.py
#  The gain trim's arithmetic, for benches that need the code it leaves
# ==============================================================================
"""The code that the gain trim leaves, in the logic's own integer steps.

A lock other than the calibration's target, such as one forced to a window
edge, is given as its own count, and the half of the window is chosen by it as
the logic chooses it by 128 N."""

import dataclasses
import math

REFERENCE_HZ = 312.5e6
WINDOW_CYCLES = 128
K_TRIM = 188            # reset value of K_TRIM: code 32 at N = 16 with COUNT_DELTA = 94
LIMIT_LOW = 4           # reset COUNT_LIMITS: COUNT_DELTA / M from 4 to 48
LIMIT_HIGH = 48
CODE_MIN, CODE_MAX, CODE_RESET = 8, 63, 32
PRESETS = ("vpa", "vmid", "vpb")


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    upper: bool            # the half from VMID to VPB
    delta: int             # COUNT_DELTA
    ratio: float           # K_TRIM N / COUNT_DELTA before rounding; nan after a limit failure
    cause: str = ""        # empty, or delta_low, delta_high, code_low, code_high


def count(frequency_hz):
    """The count of a ring at FREQUENCY_HZ: its whole cycles in 128 reference cycles."""
    if not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise TrimError(f"a ring frequency must be positive and finite, not {frequency_hz!r}")
    return int(math.floor(WINDOW_CYCLES * frequency_hz / REFERENCE_HZ + 1e-9))


def counts(frequency_of, presets):
    """Counts at VPA, VMID and VPB from FREQUENCY_OF(volts) and the preset voltages (a dict)."""
    missing = [name for name in PRESETS if name not in presets]
    if missing:
        raise TrimError(f"the preset voltages lack {', '.join(missing)}")
    if not presets["vpa"] < presets["vmid"] < presets["vpb"]:
        raise TrimError("the presets must rise from VPA through VMID to VPB")
    return {name: count(float(frequency_of(presets[name]))) for name in PRESETS}


def trim(found, n, lock_count=None, k_trim=K_TRIM, limit_low=LIMIT_LOW, limit_high=LIMIT_HIGH):
    """The Trim of counts FOUND (vpa, vmid, vpb) at N; the lock's count defaults to 128 N."""
    if n < 2 or n % 2:
        raise TrimError(f"N must be even and at least 2, not {n!r}")
    missing = [name for name in PRESETS if name not in found]
    if missing:
        raise TrimError(f"the counts lack {', '.join(missing)}")
    values = [found[name] for name in PRESETS]
    if any(not isinstance(value, int) or value < 0 for value in values):
        raise TrimError(f"counts must be whole and not negative: {values}")
    m = n // 2
    target = WINDOW_CYCLES * n if lock_count is None else lock_count
    upper = target > found["vmid"]
    delta = found["vpb"] - found["vmid"] if upper else found["vmid"] - found["vpa"]
    if delta <= 0 or delta < limit_low * m:
        return Trim(CODE_RESET, upper, max(delta, 0), math.nan, "delta_low")
    if delta > limit_high * m:
        return Trim(CODE_RESET, upper, delta, math.nan, "delta_high")
    quotient = (4 * k_trim * m + delta) // (2 * delta)
    ratio = k_trim * n / delta
    if quotient < CODE_MIN:
        return Trim(CODE_MIN, upper, delta, ratio, "code_low")
    if quotient > CODE_MAX:
        return Trim(CODE_MAX, upper, delta, ratio, "code_high" if 97 * k_trim * m > 3150 * delta else "")
    return Trim(quotient, upper, delta, ratio)


def codes_at_locks(frequency_of, presets, n, locks):
    """{label: Trim} for each lock voltage in LOCKS ({label: volts or None}); None is the calibration's own
    lock at 128 N, a voltage a lock forced there, its half chosen by the ring's count at it."""
    found = counts(frequency_of, presets)
    return found, {label: trim(found, n, None if volts is None else count(float(frequency_of(volts))))
                   for label, volts in locks.items()}


def lowest_and_highest(trims):
    """(lowest, highest) code among TRIMS ({label: Trim}); a failed trim fails, since no lock follows it."""
    if not trims:
        raise TrimError("no trimmed code to choose from")
    failed = [f"{label} ({found.cause})" for label, found in trims.items() if found.cause]
    if failed:
        raise TrimError(f"the trim fails at {', '.join(failed)}")
    codes = [found.code for found in trims.values()]
    return min(codes), max(codes)

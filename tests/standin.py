# ==============================================================================
#  standin.py
#  Nominal block fits for the model's tests
# ==============================================================================

import numpy as np

from ulualf import fits as block_fits

VBAND_TT = [0.2912, 0.3039, 0.3174, 0.3321, 0.3479, 0.3645, 0.3818, 0.4002,
            0.4201, 0.4419, 0.4663, 0.4939, 0.5268, 0.5666, 0.6191, 0.6999]


def ring_points(vdd=0.7):
    """Bands 0, 8 and 15 at 0.3 and 0.7 VDD as the ring bench gives them at tt, the rest interpolated."""
    anchors = {0: (1.357e9, 1.770e9), 8: (4.266e9, 4.904e9), 15: (7.568e9, 8.353e9)}
    shares = np.array(block_fits.RING_SHARES)
    points = []
    for band in range(16):
        low_band, high_band = (0, 8) if band <= 8 else (8, 15)
        share = (band - low_band) / (high_band - low_band)
        low = anchors[low_band][0] ** (1 - share) * anchors[high_band][0] ** share
        high = anchors[low_band][1] ** (1 - share) * anchors[high_band][1] ** share
        for x in shares:
            position = (x - 0.3) / 0.4
            f = low + (high - low) * (position + 0.15 * position * (1 - position))
            points.append((band, VBAND_TT[band], x * vdd, f))
    return points


def fits(vdd=0.7):
    points = ring_points(vdd)
    surface, _ = block_fits.fit_band_surface(points, VBAND_TT, 0.5 * vdd)
    return {
        "corner": "tt", "vdd": vdd,
        "ring": {"points": points, "surface": surface, "misfit_hz": 0.0, "cin_f": 20e-15},
        "band_dac": {"vband_v": list(VBAND_TT), "tau_fast_s": 7.8e-9, "tau_slow_s": 310e-9},
        "cp": {"icp_a_per_code": 2e-6, "icp_offset_a": 0.0, "up_a_per_code": 2e-6, "up_offset_a": 0.0,
               "dn_a_per_code": 2e-6, "dn_offset_a": 0.0, "vref_v": 0.35,
               "codes": [(code, 2e-6 * code, 2e-6 * code) for code in (8, 16, 32, 63)]},
        "alf": {"rp": 2e3, "cp": 1e-12, "r1": 4.9e3, "c1": 40e-12, "a0": 2000.0, "gbw_hz": 824e6,
                "p2_hz": 2e9, "misfit_db": 0.0, "vref_v": 0.35},
        "bias": {"vlo": 0.21, "vmid": 0.35, "vhi": 0.49, "vpa": 0.252, "vpb": 0.448, "preset_ohm": 350.0,
                 "vpa_ohm": 350.0, "vmid_ohm": 300.0, "vpb_ohm": 350.0},
        "pfd": {"reset_delay_s": 40e-12},
        "cpu_s": 0.0,
    }

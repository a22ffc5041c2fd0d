# ==============================================================================
#  test_pump_sign.py
#  Sign judgement of the pump's correction
# ==============================================================================

import pytest

from ulualf import pump_sign


def test_positive_slope_and_current_pass():
    assert pump_sign.judge({"charge_slope_fc_per_ps": 0.0676, "icp_ua": 65.3}) == []


@pytest.mark.parametrize("slope, current, count", [(-0.0663, -63.9, 2), (-0.0663, 63.9, 1), (0.0663, -63.9, 1),
                                                   (0.0, 63.9, 1)])
def test_each_wrong_sign_is_named(slope, current, count):
    wrong = pump_sign.judge({"charge_slope_fc_per_ps": slope, "icp_ua": current})
    assert len(wrong) == count


def test_nan_is_not_a_pass():
    assert pump_sign.judge({"charge_slope_fc_per_ps": float("nan"), "icp_ua": 65.3})


def test_missing_figure_raises():
    with pytest.raises(KeyError):
        pump_sign.judge({"icp_ua": 65.3})

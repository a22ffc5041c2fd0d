# ==============================================================================
#  test_start_offset.py
#  Measured and predicted moves of the residual phase error
# ==============================================================================

import pytest

from ulualf import measure, start_offset


def run(residual, model_residual, start_error=0.1):
    return {"residual_phase_error_ps": residual, "model_residual_phase_error_ps": model_residual,
            "start_error_mv": start_error}


def test_moves_are_offset_minus_nominal():
    result = start_offset.moves(run(4.0, 3.0, 0.2), run(20.0, 19.0, 3.1))
    assert result["measured_move_ps"] == pytest.approx(16.0)
    assert result["predicted_move_ps"] == pytest.approx(16.0)
    assert result["start_apart_mv"] == pytest.approx(2.9)
    assert result["move_gap_pct"] == pytest.approx(0.0)
    assert result["move_agrees"] == 1


@pytest.mark.parametrize("measured, agrees", [(8.0, 0), (32.0, 0), (14.0, 1), (19.0, 1)])
def test_a_move_off_by_a_factor_of_two_disagrees(measured, agrees):
    result = start_offset.moves(run(0.0, 0.0), run(measured, 16.0))
    assert result["move_agrees"] == agrees
    assert result["move_gap_pct"] == pytest.approx(100 * (measured - 16.0) / 16.0)


def test_a_move_of_the_wrong_sign_disagrees():
    result = start_offset.moves(run(20.0, 4.0), run(4.0, 20.0))
    assert result["measured_move_ps"] == pytest.approx(-16.0)
    assert result["predicted_move_ps"] == pytest.approx(16.0)
    assert result["move_agrees"] == 0


def test_missing_figures_or_no_predicted_move_fail():
    with pytest.raises(measure.MeasurementError):
        start_offset.moves({"residual_phase_error_ps": 4.0}, run(20.0, 19.0))
    with pytest.raises(measure.MeasurementError):
        start_offset.moves(run(4.0, 19.0), run(20.0, 19.0))

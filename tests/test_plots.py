# ==============================================================================
#  test_plots.py
#  Datasheet figures from known run folders
# ==============================================================================

import numpy as np
import pytest

from ulualf import plots

T = 3.2e-9


def write_trace(path, times, errors):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([times, errors]), header="reference edge (s), FB minus REF (s)")


def step_run(folder, settling=False):
    times = 12e-9 + T * np.arange(40)
    errors = np.where(np.arange(40) < 6, 0.0, 100e-12 * np.exp(-(np.arange(40) - 6) / 8.0))
    write_trace(folder / ("settling" if settling else "") / "loop" / "phase_error.txt", times, errors)
    write_trace(folder / "model_step" / "phase_error.txt", times, errors * 0.95)


@pytest.mark.parametrize("settling", [False, True])
def test_step_response_figure_is_written_with_its_source(tmp_path, settling):
    run = tmp_path / "build" / "benches" / "loop" / "tt"
    step_run(run, settling)
    out = plots.step_response(run, tmp_path / "step.png", "label", settling=settling)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"build/benches/loop/tt/model_step/phase_error.txt" in out.read_bytes()


def test_step_response_needs_both_traces(tmp_path):
    run = tmp_path / "tt"
    step_run(run)
    (run / "model_step" / "phase_error.txt").unlink()
    with pytest.raises(FileNotFoundError):
        plots.step_response(run, tmp_path / "step.png", "label")


@pytest.mark.parametrize("text", ["1 2 3\n4 5 6\n", "1e-9 5e-12\n", "2e-9 5e-12\n1e-9 4e-12\n", "1e-9 nan\n2e-9 1e-12\n"])
def test_garbled_traces_are_refused(tmp_path, text):
    path = tmp_path / "phase_error.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.paired_edges(path)


def test_phase_noise_figure_is_written_with_its_source(tmp_path):
    from ulualf import jitter, noise

    run = tmp_path / "build" / "benches" / "jitter" / "ss"
    run.mkdir(parents=True)
    grid = noise.offsets()
    shaped = {name: 1e-12 * (1e6 / grid) ** 2 / (index + 1) for index, name in enumerate(jitter.SOURCES)}
    jitter.write_spectra(run / "phase_noise.txt", grid, shaped, 1e-9 * (1e6 / grid) ** 2)
    out = plots.phase_noise(run, tmp_path / "phase_noise.png", "label")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"build/benches/jitter/ss/phase_noise.txt" in out.read_bytes()


def test_phase_noise_figure_needs_its_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.phase_noise(tmp_path, tmp_path / "phase_noise.png", "label")

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from schedinterp.sinefit import fit_sine, harmonic_amplitudes, thd_db  # noqa: E402

FREQUENCY = 4.9e6
TIMES = 35.6e-9 + 100e-9 * np.arange(24)
ROOT = os.path.join(os.path.dirname(__file__), "..")


def tone(amplitude, phase, order=1):
    return amplitude * np.cos(2 * np.pi * order * FREQUENCY * TIMES + phase)


def test_fit_recovers_offset_amplitude_phase():
    fit = fit_sine(TIMES, 0.9 + tone(0.472, 0.3), FREQUENCY)
    assert fit.offset == pytest.approx(0.9, abs=1e-9)
    assert fit.amplitude == pytest.approx(0.472, abs=1e-9)
    assert fit.phase == pytest.approx(0.3, abs=1e-9)
    assert fit.residual_rms < 1e-9


def test_phase_sign():
    assert fit_sine(TIMES, tone(0.5, -0.7), FREQUENCY).phase == pytest.approx(-0.7, abs=1e-9)


def test_residual_is_the_rms_of_what_the_sine_leaves():
    # an error pattern with no part along the offset or the tone must come back whole
    basis = np.column_stack([np.ones_like(TIMES), tone(1, 0), tone(1, np.pi / 2)])
    pattern = np.random.default_rng(1).standard_normal(TIMES.size)
    pattern -= basis @ np.linalg.lstsq(basis, pattern, rcond=None)[0]
    pattern *= 1e-3 / np.sqrt(np.mean(pattern ** 2))
    fit = fit_sine(TIMES, 0.9 + tone(0.472, 0.3) + pattern, FREQUENCY)
    assert fit.residual_rms == pytest.approx(1e-3, rel=1e-9)
    assert fit.amplitude == pytest.approx(0.472, abs=1e-9)


def test_harmonics_and_thd():
    values = 0.9 + tone(0.472, 0.3) + tone(0.5e-3, 0.2, 2) + tone(1e-3, 1.0, 3)
    amplitudes = harmonic_amplitudes(TIMES, values, FREQUENCY, (1, 2, 3))
    assert amplitudes[2] == pytest.approx(0.5e-3, rel=1e-6)
    assert amplitudes[3] == pytest.approx(1e-3, rel=1e-6)
    expected = 20 * np.log10(np.hypot(0.5e-3, 1e-3) / 0.472)
    assert thd_db(TIMES, values, FREQUENCY) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("times, values, message", [
    (TIMES[:3], TIMES[:3], "more samples"),
    (TIMES, TIMES[:-1], "same length"),
    (TIMES, np.where(TIMES > 1e-6, np.nan, 0.9), "finite"),
])
def test_bad_input_fails_clearly(times, values, message):
    with pytest.raises(ValueError, match=message):
        fit_sine(times, values, FREQUENCY)


def test_samples_at_one_phase_cannot_be_fitted():
    # sampled at exactly the tone's frequency, every sample sees the same phase
    times = np.arange(24) / FREQUENCY
    with pytest.raises(ValueError, match="cannot separate"):
        fit_sine(times, 0.9 + 0.0 * times, FREQUENCY)


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", "boot_track_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_post_fails_without_its_data(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "boot_track.dat").write_text(" time v(smp) v(top)\n0 1 x\n1e-9 garbled\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a table of numbers" in result.stderr


def test_post_reads_a_clean_track(tmp_path):
    time = np.arange(0, 2740e-9, 0.1e-9)
    clock = np.where(((time - 20e-9) % 100e-9 < 15.6e-9) & (time > 20e-9), 1.8, 0.0)
    top = 0.9 + 0.472 * np.cos(2 * np.pi * FREQUENCY * np.floor((time - 35.6e-9) / 100e-9) * 100e-9)
    np.savetxt(tmp_path / "boot_track.dat", np.column_stack([time, clock, top]), header=" time v(smp) v(top)",
               comments="")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sample_error_uv"]) < 1
    assert float(figures["held_amplitude_v"]) == pytest.approx(0.472, abs=1e-4)

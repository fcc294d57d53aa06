"""Sine fits at a known frequency, for sampled waveforms."""

from dataclasses import dataclass

import numpy as np


@dataclass
class SineFit:
    offset: float
    amplitude: float
    phase: float
    residual_rms: float
    residual: np.ndarray


def _check(times, values, frequency, unknowns):
    t = np.asarray(times, dtype=float)
    y = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("times and values must be two lists of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("times and values must be finite numbers")
    if t.size <= unknowns:
        raise ValueError(f"this fit has {unknowns} unknowns and needs more samples than that, got {t.size}")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the frequency must be a positive number, got {frequency}")
    return t, y


def _solve(columns, y):
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the sample times cannot separate the fitted tones (every sample at the same phase?)")
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coefficients, y - basis @ coefficients


def fit_sine(times, values, frequency):
    """Three-parameter least-squares fit of offset + A cos(2 pi f t + phase)."""
    t, y = _check(times, values, frequency, 3)
    w = 2 * np.pi * frequency
    (c, a, b), residual = _solve([np.ones_like(t), np.cos(w * t), np.sin(w * t)], y)
    # a cos + b sin = A cos(wt + phase) with A cos(phase) = a and A sin(phase) = -b
    return SineFit(offset=float(c), amplitude=float(np.hypot(a, b)), phase=float(np.arctan2(-b, a)),
                   residual_rms=float(np.sqrt(np.mean(residual ** 2))), residual=residual)


def harmonic_amplitudes(times, values, frequency, orders=(1, 2, 3)):
    """Amplitudes of the given harmonics, fitted jointly with an offset."""
    orders = list(orders)
    if not orders or any(int(k) != k or k < 1 for k in orders):
        raise ValueError(f"harmonic orders must be whole numbers from 1 up, got {orders}")
    t, y = _check(times, values, frequency, 1 + 2 * len(orders))
    columns = [np.ones_like(t)]
    for k in orders:
        w = 2 * np.pi * frequency * k
        columns += [np.cos(w * t), np.sin(w * t)]
    coefficients, _ = _solve(columns, y)
    return {k: float(np.hypot(coefficients[1 + 2 * i], coefficients[2 + 2 * i])) for i, k in enumerate(orders)}


def thd_db(times, values, frequency, orders=(2, 3)):
    """Total harmonic distortion of the given orders against the fundamental, in dB."""
    amplitudes = harmonic_amplitudes(times, values, frequency, [1] + list(orders))
    if amplitudes[1] == 0:
        raise ValueError("the fundamental has zero amplitude, so distortion is undefined")
    distortion = np.sqrt(sum(amplitudes[k] ** 2 for k in orders))
    return float(20 * np.log10(max(distortion, 1e-300) / amplitudes[1]))

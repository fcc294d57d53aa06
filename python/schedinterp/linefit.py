"""Best-fit line of a converter's codes against its input."""

import numpy as np


def fit_line(inputs, codes):
    """Least-squares slope and intercept of codes against inputs."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("inputs and codes must be two lists of the same length")
    if x.size < 3:
        raise ValueError(f"a line needs at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("inputs and codes must be finite numbers")
    if np.ptp(x) == 0:
        raise ValueError("all inputs are equal, so no slope can be fitted")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def line_error(inputs, codes):
    """Largest distance of any code from the best-fit line, in codes."""
    slope, intercept = fit_line(inputs, codes)
    residual = np.asarray(codes, dtype=float) - (slope * np.asarray(inputs, dtype=float) + intercept)
    return float(np.max(np.abs(residual)))


def full_scale(inputs, codes, levels=512):
    """Input span of all output levels, from the best-fit slope."""
    slope, _ = fit_line(inputs, codes)
    if slope <= 0:
        raise ValueError(f"codes fall as the input rises (slope {slope:.4g}), so the output is inverted")
    return levels / slope

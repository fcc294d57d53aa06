"""DNL and INL from code transition levels, or from a sine histogram."""

import numpy as np


def from_transitions(levels, bits=9):
    """DNL and INL in LSB from the 2**bits - 1 transition levels.

    Level k (k = 1 .. 2**bits - 1) is the input at which the output first
    reaches code k. A missing code shows as two equal levels (DNL -1). A nan
    level is a transition never reached, which makes the codes beyond it
    missing too. The LSB is the end-point one over the levels that were found.
    """
    levels = np.asarray(levels, dtype=float)
    count = 2 ** bits - 1
    if levels.shape != (count,):
        raise ValueError(f"{bits} bits need {count} transition levels, got shape {levels.shape}")
    found = np.flatnonzero(np.isfinite(levels))
    if found.size < 2:
        raise ValueError("fewer than two transition levels were found")
    first, last = found[0], found[-1]
    lsb = (levels[last] - levels[first]) / (last - first)
    if not lsb > 0:
        raise ValueError("the transition levels do not rise from the first to the last")

    # codes beyond a transition never reached have no width
    filled = levels.copy()
    filled[:first] = levels[first]
    filled[last + 1:] = levels[last]
    inner = np.isnan(filled)
    if inner.any():
        raise ValueError(f"transition levels {list(np.flatnonzero(inner) + 1)} are missing between found ones")

    # DNL of codes 1 .. 2**bits - 2, INL at every transition, end points at zero
    dnl = np.diff(filled) / lsb - 1
    inl = (filled - levels[first]) / lsb - (np.arange(count) - first)
    return dnl, inl


def from_sine_histogram(codes, bits=9):
    """Transition levels of a sine that overdrives both end codes, then DNL and INL."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("a histogram needs a flat record of codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("a histogram needs whole-number codes")
    top = 2 ** bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise ValueError(f"codes must lie in 0 .. {top}")
    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the sine must reach both end codes, or the end transitions are unknown")

    # level k in units of the sine's amplitude, from the share of samples below code k
    below = np.cumsum(counts)[:-1] / codes.size
    levels = -np.cos(np.pi * below)
    return from_transitions(levels, bits)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    values = values[np.isfinite(values)]
    if values.size == 0:
        raise ValueError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])

"""SNDR, SFDR and THD of a coherently sampled sine, by FFT."""

from math import gcd

import numpy as np
from scipy import fft


def _bin(frequency_bin, length):
    # fold an alias back into 0 .. length/2
    folded = frequency_bin % length
    return min(folded, length - folded)


def power_spectrum(x):
    """One-sided power of each bin of a record, its mean taken off; a tone of
    amplitude A over N samples puts A**2 N**2 / 2 in its bin."""
    spectrum = np.abs(fft.rfft(x - x.mean())) ** 2
    spectrum[1:] *= 2
    spectrum[0] = 0.0
    if x.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def analyse(codes, cycles, harmonics=5, bits=9):
    """Figures of a record holding exactly `cycles` periods of one sine.

    No window is used, so the record must be coherent: `cycles` whole and prime
    to the record's length, or leakage and repeated codes make the noise floor
    meaningless.
    """
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise ValueError(f"a spectrum needs a flat record of at least 64 samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds a value that is not a finite number")
    length = x.size
    if int(cycles) != cycles or not 0 < cycles < length / 2:
        raise ValueError(f"the sine must hold a whole number of cycles below {length // 2}, got {cycles}")
    cycles = int(cycles)
    if gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles in {length} samples repeat the same phases; choose a number prime to {length}")

    spectrum = power_spectrum(x)

    signal = spectrum[cycles]
    if signal <= 0:
        raise ValueError("the record holds no signal at the sine's bin")
    rest = spectrum.copy()
    rest[cycles] = 0.0
    noise_and_distortion = rest.sum()
    if noise_and_distortion <= 0:
        raise ValueError("the record holds nothing but the sine, so SNDR is unbounded")

    harmonic_power = {}
    for order in range(2, harmonics + 1):
        where = _bin(order * cycles, length)
        if where not in (0, cycles):
            harmonic_power[order] = spectrum[where]
    distortion = sum(harmonic_power.values())

    # amplitude of the tone against a full-scale sine of 2**bits codes peak to peak
    amplitude = np.sqrt(2 * signal) / length
    return {
        "sndr_db": 10 * np.log10(signal / noise_and_distortion),
        "sfdr_db": 10 * np.log10(signal / rest.max()),
        "thd_db": 10 * np.log10(distortion / signal) if distortion > 0 else -np.inf,
        "harmonics_dbc": {order: 10 * np.log10(power / signal) if power > 0 else -np.inf
                          for order, power in harmonic_power.items()},
        "signal_dbfs": 20 * np.log10(amplitude / 2 ** (bits - 1)),
        "enob": (10 * np.log10(signal / noise_and_distortion) - 1.76) / 6.02,
    }


def sndr_db(codes, cycles, bits=9):
    return analyse(codes, cycles, bits=bits)["sndr_db"]

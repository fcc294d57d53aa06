#!/usr/bin/env python3
"""Held top-plate samples of boot_track, fitted with a 4.9 MHz sine."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from schedinterp.sinefit import fit_sine, thd_db  # noqa: E402

FREQUENCY = 4.9e6
HOLD_DELAY = 3e-9
SKIPPED = 3
WANTED = 24


def fail(message):
    print(f"boot_track_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_waveforms(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        fail(f"{path} is not a table of numbers: {error}")
    names = ["time", "v(smp)", "v(top)"]
    if header[:1] != ["time"] or any(name not in header for name in names) or data.shape[1] != len(header):
        fail(f"{path} must have the columns {', '.join(names)} under a header line, found {header}")
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        fail(f"{path} holds {data.shape[0]} rows or non-finite values, too few to sample")
    return [data[:, header.index(name)] for name in names]


def falling_edges(time, clock):
    threshold = 0.5 * (clock.max() + clock.min())
    above = clock > threshold
    edges = []
    for i in np.flatnonzero(above[:-1] & ~above[1:]):
        fraction = (clock[i] - threshold) / (clock[i] - clock[i + 1])
        edges.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(edges)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set; it must name the run folder of boot_track")
    time, clock, top = read_waveforms(os.path.join(folder, "boot_track.dat"))

    edges = falling_edges(time, clock)
    instants = edges[SKIPPED:] + HOLD_DELAY
    instants = instants[instants <= time[-1]]
    if instants.size < WANTED:
        fail(f"found {instants.size} sampling edges after settling, need {WANTED}")
    instants = instants[:WANTED]
    held = np.interp(instants, time, top)

    fit = fit_sine(edges[SKIPPED:SKIPPED + WANTED], held, FREQUENCY)
    print(f"sample_error_uv = {fit.residual_rms * 1e6:.2f}")
    print(f"held_amplitude_v = {fit.amplitude:.5f}")
    print(f"thd_db = {thd_db(edges[SKIPPED:SKIPPED + WANTED], held, FREQUENCY):.2f}")


if __name__ == "__main__":
    main()

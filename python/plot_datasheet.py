"""Datasheet plots from signoff's spec/values.csv and the model's records."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schedinterp.linearity import from_transitions  # noqa: E402
from schedinterp.records import read_codes, read_levels  # noqa: E402
from schedinterp.spectrum import analyse, power_spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 4096
CYCLES = 2007
RATE_MHZ = 10.0


def small_figure():
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def spectrum_plot(record, png, label):
    codes = read_codes(record, SAMPLES)
    figures = analyse(codes, CYCLES)
    power = power_spectrum(codes.astype(float))
    full_scale = (2 ** 8) ** 2 / 2 * SAMPLES ** 2      # a full-scale sine's bin
    frequency = np.arange(power.size) * RATE_MHZ / SAMPLES

    figure, axes = small_figure()
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, RATE_MHZ / 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{label}: 4.9 MHz, SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    return figures


def linearity_plot(record, png, label):
    dnl, inl = from_transitions(read_levels(record, 511))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    top.plot(np.arange(1, 511), dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, 512), inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
    top.set_title(f"{label}: DNL {np.max(np.abs(dnl)):.2f} LSB, INL {np.max(np.abs(inl)):.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def gain_plot(values_csv, png):
    gains = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "amp_gain" and row["where"] in CORNERS:
                gains[row["where"]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise SystemExit(f"{values_csv}: no amp_gain at {', '.join(missing)}")

    figure, axes = small_figure()
    axes.bar(CORNERS, [gains[corner] for corner in CORNERS], width=0.5)
    for limit in (4, 7.3, 8):
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    for index, corner in enumerate(CORNERS):
        axes.text(index, gains[corner] + 0.1, f"{gains[corner]:.2f}", ha="center", fontsize=8)
    axes.set_ylim(0, 9)
    axes.set_ylabel("amplifier gain")
    axes.set_title("amp_gain, extracted amplifier loaded by cdac7 (limits 4, 7.3, 8)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="signoff's spec/values.csv")
    parser.add_argument("--sine", required=True, help="model sine record, 4096 codes")
    parser.add_argument("--levels", required=True, help="model transition levels, 511")
    parser.add_argument("--label", default="model, tt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    figures = spectrum_plot(arguments.sine, out / "spectrum.png", arguments.label)
    linearity_plot(arguments.levels, out / "linearity.png", arguments.label)
    gain_plot(arguments.values, out / "amp_gain.png")
    print(f"sndr_db = {figures['sndr_db']:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from model runs"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import spectrum  # noqa: E402

FS = 512e3
SAMPLES = 65536


def read_sweep(folder):
    """Read the amplitude sweep of one corner."""
    path = Path(folder) / "sweep.csv"
    if not path.is_file():
        sys.exit(f"plot: no {path}; run the model bench first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot: {path} holds no row")
    columns = ("input_dbfs", "sndr_db", "record_lowest_db", "record_highest_db")
    return [[float(row[name]) for row in rows] for name in columns]


def plot_sweep(folders, labels, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for folder, label in zip(folders, labels):
        level, sndr, lowest, highest = read_sweep(folder)
        line, = axes.plot(level, sndr, marker="o", markersize=3, label=label)
        axes.fill_between(level, lowest, highest, color=line.get_color(), alpha=0.2, linewidth=0,
                          label=f"{label}, range of one record")
    axes.axhline(76, color="grey", linestyle="--", linewidth=0.8)
    axes.text(-39, 77, "76 dB", color="grey", fontsize=8)
    axes.set_xlabel("input amplitude (dBFS, full scale +-0.5 pF)")
    axes.set_ylabel("SNDR in 1 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}")


def plot_spectrum(folder, label, out):
    record = spectrum.read_bits(Path(folder) / "spectrum_bits.txt", SAMPLES)
    power = spectrum.power_spectrum(record)

    # Scale so that a full-scale sine reads 0 dBFS in its own bin, (A N / 4)^2
    full_scale = (0.7 * SAMPLES / 4) ** 2
    frequency = np.arange(len(power)) * FS / SAMPLES
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.5)
    axes.axvline(1000, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(FS / SAMPLES, FS / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(label, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="SNDR sweep and spectrum plots of the model")
    parser.add_argument("--runs", nargs="+", required=True, help="model run folders, one a corner")
    parser.add_argument("--labels", nargs="+", required=True)
    parser.add_argument("--sweep", required=True, help="PNG of SNDR against input level")
    parser.add_argument("--spectrum", required=True, help="PNG of the -6 dBFS spectrum of the first run")
    arguments = parser.parse_args()
    if len(arguments.runs) != len(arguments.labels):
        sys.exit("plot: give one label a run")
    try:
        plot_sweep(arguments.runs, arguments.labels, arguments.sweep)
        plot_spectrum(arguments.runs[0], f"model, -6 dBFS at 101.6 Hz, {arguments.labels[0]}", arguments.spectrum)
    except spectrum.SpectrumError as error:
        sys.exit(f"plot: {error}")


if __name__ == "__main__":
    main()

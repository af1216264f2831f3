#!/usr/bin/env python3
"""Bit-stream spectrum"""

import argparse
import sys
from pathlib import Path

import numpy as np

# Bins left out around DC, the tone and each harmonic. A coherent tone under
# the periodic Hann window fills its own bin and one on each side.
GUARD = 2


class SpectrumError(Exception):
    pass


def read_bits(path, samples):
    """Read a record of 0 and 1 characters as a +-1 sequence."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no bit record at {path}")
    text = "".join(path.read_text().split())
    if not text:
        raise SpectrumError(f"{path} is empty")
    garbled = set(text) - {"0", "1"}
    if garbled:
        raise SpectrumError(f"{path} holds characters other than 0 and 1: {''.join(sorted(garbled))[:10]}")
    if len(text) != samples:
        raise SpectrumError(f"{path} holds {len(text)} bits, not {samples}")
    ones = np.frombuffer(text.encode(), dtype=np.uint8) == ord("1")
    return np.where(ones, 1.0, -1.0)


def power_spectrum(record):
    """Return the one-sided power spectrum under a periodic Hann window."""
    count = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(record * window)) ** 2


def around(power, centre):
    """Sum the power of a bin and its guard bins."""
    return power[max(centre - GUARD, 0):centre + GUARD + 1].sum()


def band_bins(count, fs, band_hz):
    """Return the last bin inside the band."""
    return int(np.floor(band_hz * count / fs))


def noise_bins(count, fs, tone_bin, band_hz=1000.0):
    """Return the bins counted as noise and distortion, from DC's guard to the band edge less the tone's."""
    band = band_bins(count, fs, band_hz)
    bins = np.arange(GUARD + 1, band + 1)
    return bins[np.abs(bins - tone_bin) > GUARD]


def measure(record, fs, tone_bin, band_hz=1000.0, harmonics=range(2, 10), full_scale=1.0):
    """Measure SNDR, THD and the tone level of a record with a coherent tone."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    if count < 1024 or count & (count - 1):
        raise SpectrumError(f"a record needs a power of two of at least 1024 samples, not {count}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not a number")
    band = band_bins(count, fs, band_hz)
    if not (tone_bin - GUARD > GUARD and tone_bin + GUARD <= band):
        raise SpectrumError(f"tone bin {tone_bin} is not clear of DC inside the band of {band} bins")
    power = power_spectrum(record)

    # Check that the tone is where the stimulus put it
    inband = power[:band + 1].copy()
    inband[:GUARD + 1] = 0.0
    peak = int(np.argmax(inband))
    if abs(peak - tone_bin) > 1:
        raise SpectrumError(f"the largest in-band bin is {peak}, not the tone's bin {tone_bin}")

    # Sum the tone, the harmonics in band, and the rest of the band
    signal = around(power, tone_bin)
    harmonic_bins = [k * tone_bin for k in harmonics if k * tone_bin + GUARD <= band]
    distortion = sum(around(power, centre) for centre in harmonic_bins)
    rest = power[noise_bins(count, fs, tone_bin, band_hz)].sum()
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the record has no tone or no noise in band")

    # Scale the tone to dBFS. A coherent sine of amplitude A puts A N/4 in its
    # bin and A N/8 in each neighbour under the Hann window, 3 A^2 N^2/32 in all.
    amplitude = np.sqrt(32 * signal / (3 * count ** 2))
    return {
        "sndr_db": 10 * np.log10(signal / rest),
        "thd_dbc": 10 * np.log10(distortion / signal) if distortion > 0 else -np.inf,
        "signal_dbfs": 20 * np.log10(amplitude / full_scale),
        "harmonic_bins": harmonic_bins,
        "signal_power": signal,
        "noise_power": rest,
    }


def average(results):
    """Combine the records of one level: SNDR from the mean powers, and the spread of one record's SNDR."""
    if len(results) < 2:
        raise SpectrumError(f"an average needs at least two records, not {len(results)}")
    signal = np.mean([result["signal_power"] for result in results])
    noise = np.mean([result["noise_power"] for result in results])
    each = [result["sndr_db"] for result in results]
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "spread_db": float(np.std(each, ddof=1)),
        "lowest_db": min(each),
        "highest_db": max(each),
        "records": len(results),
    }


def main():
    parser = argparse.ArgumentParser(description="SNDR and THD of a bit record with a coherent tone")
    parser.add_argument("bits", help="file of 0 and 1 characters")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--fs", type=float, required=True, help="sampling rate (Hz)")
    parser.add_argument("--tone-bin", type=int, required=True)
    parser.add_argument("--band", type=float, default=1000.0, help="signal band (Hz)")
    parser.add_argument("--full-scale", type=float, default=1.0, help="tone amplitude at 0 dBFS, in bit units")
    args = parser.parse_args()
    try:
        result = measure(read_bits(args.bits, args.samples), args.fs, args.tone_bin, args.band,
                         full_scale=args.full_scale)
    except SpectrumError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"thd_dbc = {result['thd_dbc']:.3f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

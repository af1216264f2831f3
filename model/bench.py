#!/usr/bin/env python3
"""Model bench"""

import csv
import math
import os
import resource
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from inband import noise_estimate  # noqa: E402
import simulate  # noqa: E402
from measures import leak_per_cycle  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 65536
SETTLE = 512
TONE_BIN = 13
FULL_SCALE_DCAP = 0.5e-12
FULL_SCALE_BITS = 0.7
BAND_HZ = 1000.0

# Records a level: one record's SNDR spreads by about 0.7 dB, so the mean
# noise power of 16 seeds holds the peak to about 0.2 dB (one sigma)
SEEDS = 16

# Amplitudes of the coarse sweep (dBFS); the peak is refined between them
COARSE_DBFS = [-40.0, -20.0, -10.0, -6.0, -3.0, -2.0, -1.0, -0.5]
THD_DBFS = -6.0


class BenchError(Exception):
    pass


def simulate_parameters(header, netlist, folder):
    """Run parameters.py at the header's corner into folder, keeping its log."""
    done = subprocess.run([sys.executable, str(HERE / "parameters.py"), "--header", str(header),
                           "--netlist", str(netlist), "--out", str(folder)], capture_output=True, text=True)
    (Path(folder) / "parameters.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"parameters.py failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")


def read_pairs(path):
    """Read a name=value file into a dictionary of numbers."""
    return {name: float(value) for name, value in simulate.read_parameters(path)}


def corner_seeds(corner, count=SEEDS):
    """Derive a fixed set of seeds from the corner's name, another set at each corner."""
    return [zlib.crc32(f"{corner} {k}".encode()) & 0x7FFFFFFF for k in range(count)]


def record(build, parameters, dbfs, noise, seed=1):
    """Run the model for one tone and measure its spectrum."""
    amplitude = FULL_SCALE_DCAP * 10 ** (dbfs / 20)
    frequency = TONE_BIN * parameters["fclk"] / SAMPLES
    bits = simulate.run_record(build, build.parent / "parameters.txt", amplitude=amplitude, frequency=frequency,
                               offset=0.0, samples=SAMPLES, settle=SETTLE, seed=seed, noise=noise)
    result = spectrum.measure(np.where(np.asarray(bits) > 0, 1.0, -1.0), parameters["fclk"], TONE_BIN, BAND_HZ,
                              full_scale=FULL_SCALE_BITS)
    return result, bits


def level(build, parameters, dbfs, seeds):
    """Run one level with noise over every seed and average its noise power."""
    runs = [record(build, parameters, dbfs, noise=True, seed=seed) for seed in seeds]
    combined = spectrum.average([result for result, _ in runs])
    combined["signal_dbfs"] = float(np.mean([result["signal_dbfs"] for result, _ in runs]))
    return combined, runs[0][1]


def write_bits(path, bits):
    """Keep a record for the datasheet's spectrum."""
    Path(path).write_text("".join("1" if bit else "0" for bit in bits) + "\n")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            print(f"model bench: error: {name} is not set", file=sys.stderr)
            return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    seeds = corner_seeds(os.environ["SIGNOFF_CORNER"])
    try:
        # Simulate the parameters and the leak run at this corner
        print("model bench: simulating the parameters", flush=True)
        simulate_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        parameters = read_pairs(folder / "parameters.txt")
        leak = read_pairs(folder / "leak.txt")

        # Build the records in Verilator and the short leak run in Icarus
        build = folder / "build"
        simulate.build(build, "verilator", ["record"])
        simulate.build(build, "icarus", ["leak"])
        start = resource.getrusage(resource.RUSAGE_CHILDREN)

        # Compare the leak a cycle with the transistor run
        cycles = int(leak["leak_cycles"])
        measured = [leak[f"leak_v_{k}"] for k in range(1, cycles + 1)]
        predicted = simulate.run_leak(build, folder / "parameters.txt", start=leak["leak_v0"], cycles=cycles)
        leak_measured = leak_per_cycle(leak["leak_v0"], measured)
        leak_model = leak_per_cycle(leak["leak_v0"], predicted)

        # Sweep the amplitude with noise over the corner's seeds, then refine around the peak
        print(f"model bench: {len(seeds)} seeds a level: {' '.join(str(seed) for seed in seeds)}", flush=True)
        sweep = {}
        for dbfs in COARSE_DBFS:
            sweep[dbfs], bits = level(build, parameters, dbfs, seeds)
            print(f"model bench: {dbfs} dBFS, SNDR {sweep[dbfs]['sndr_db']:.2f} dB over {len(seeds)} records, "
                  f"one record {sweep[dbfs]['lowest_db']:.2f} to {sweep[dbfs]['highest_db']:.2f} dB", flush=True)
            if dbfs == THD_DBFS:
                write_bits(folder / "spectrum_bits.txt", bits)
        best = max(sweep, key=lambda dbfs: sweep[dbfs]["sndr_db"])
        for dbfs in (best - 0.5, best + 0.25):
            if dbfs <= -0.5 and dbfs not in sweep:
                sweep[dbfs] = level(build, parameters, dbfs, seeds)[0]
        best = max(sweep, key=lambda dbfs: sweep[dbfs]["sndr_db"])

        # Take THD with the noise generators off
        thd, bits = record(build, parameters, THD_DBFS, noise=False)
        write_bits(folder / "thd_bits.txt", bits)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        model_cpu = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
        records = len(sweep) * len(seeds) + 1
    except (BenchError, simulate.ModelError, spectrum.SpectrumError, ValueError, KeyError, OSError) as failure:
        print(f"model bench: error: {failure!r}", file=sys.stderr)
        return 1

    # Keep the sweep for the datasheet's plot
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbfs", "signal_dbfs", "sndr_db", "record_spread_db", "record_lowest_db",
                         "record_highest_db"])
        for dbfs in sorted(sweep):
            row = sweep[dbfs]
            writer.writerow([dbfs] + [f"{row[name]:.3f}" for name in ("signal_dbfs", "sndr_db", "spread_db",
                                                                      "lowest_db", "highest_db")])

    # Estimate the noise in the bins that the spectrum counts
    bins = spectrum.noise_bins(SAMPLES, parameters["fclk"], TONE_BIN, BAND_HZ)
    estimate = noise_estimate(parameters, bins, SAMPLES)
    rms = FULL_SCALE_DCAP * 10 ** (-3 / 20) / math.sqrt(2)
    print(f"model bench: sndr over {len(seeds)} seeds with the noise generators on, thd_dbc with them off; "
          f"noise counted in {len(bins)} bins, {bins[0]} to {bins[-1]} less the tone's {TONE_BIN - spectrum.GUARD} "
          f"to {TONE_BIN + spectrum.GUARD}")
    print(f"leak_measured = {leak_measured:.6g}")
    print(f"leak_model = {leak_model:.6g}")
    print(f"leak_ratio = {leak_measured / leak_model:.4f}")
    print(f"sndr_peak_db = {sweep[best]['sndr_db']:.2f}")
    print(f"sndr_peak_dbfs = {best:.2f}")
    print(f"sndr_record_spread_db = {sweep[best]['spread_db']:.2f}")
    print(f"sndr_record_lowest_db = {sweep[best]['lowest_db']:.2f}")
    print(f"sndr_m3dbfs_db = {sweep[-3.0]['sndr_db']:.2f}")
    print(f"thd_dbc = {thd['thd_dbc']:.2f}")
    print(f"sndr_noise_off_m6dbfs_db = {thd['sndr_db']:.2f}")
    for name, value in estimate.items():
        print(f"{name}_af = {value * 1e18:.2f}")
    print(f"noise_snr_m3dbfs_db = {20 * math.log10(rms / estimate['inband_noise']):.2f}")
    print(f"model_cpu_s_per_record = {model_cpu / records:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

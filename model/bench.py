#!/usr/bin/env python3
"""Model bench"""

import csv
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import simulate  # noqa: E402
from measures import leak_per_cycle  # noqa: E402
import spectrum  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLES = 65536
SETTLE = 512
TONE_BIN = 13
FULL_SCALE_DCAP = 0.5e-12
FULL_SCALE_BITS = 0.7
BAND_HZ = 1000.0
SEED = 1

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


def noise_estimate(parameters):
    """Estimate the in-band input noise (F rms) from kT/C and the OTA's .noise."""
    p = parameters
    kelvin = p["temp_c"] + 273.15
    span = p["vrefp"] - p["vrefn"]
    osr = p["fclk"] / (2 * BAND_HZ)

    # Sampled noise a cycle, as differential charge: kT/C in both phases on
    # each side, and the OTA's white noise over the loop's noise bandwidth
    ktc = 4 * BOLTZMANN * kelvin * p["cx1"]
    thermal = p["cx1"] ** 2 * p["ota1_noise_white"] / (4 * p["int1_tau"])

    # Flicker noise integrated from the record's first bin to the band edge
    lowest = p["fclk"] / SAMPLES
    flicker = p["cx1"] ** 2 * p["ota1_noise_flicker"] * math.log(BAND_HZ / lowest)

    # Refer the charge to the sensor: a difference dC gives 2 dC span
    refer = 1.0 / (2 * span) ** 2
    white = (ktc + thermal) * refer / osr
    return {
        "ktc_af": math.sqrt(ktc * refer / osr) * 1e18,
        "ota_thermal_af": math.sqrt(thermal * refer / osr) * 1e18,
        "ota_flicker_af": math.sqrt(flicker * refer) * 1e18,
        "inband_noise_af": math.sqrt(white + flicker * refer) * 1e18,
    }


def record(build, parameters, dbfs, noise, seed=SEED):
    """Run the model for one tone and measure its spectrum."""
    amplitude = FULL_SCALE_DCAP * 10 ** (dbfs / 20)
    frequency = TONE_BIN * parameters["fclk"] / SAMPLES
    bits = simulate.run_record(build, build.parent / "parameters.txt", amplitude=amplitude, frequency=frequency,
                               offset=0.0, samples=SAMPLES, settle=SETTLE, seed=seed, noise=noise)
    result = spectrum.measure(np.where(np.asarray(bits) > 0, 1.0, -1.0), parameters["fclk"], TONE_BIN, BAND_HZ,
                              full_scale=FULL_SCALE_BITS)
    return result, bits


def write_bits(path, bits):
    """Keep a record for the datasheet's spectrum."""
    Path(path).write_text("".join("1" if bit else "0" for bit in bits) + "\n")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model bench: error: {name} is not set", file=sys.stderr)
            return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        # Simulate the parameters and the leak run at this corner
        print("model bench: simulating the parameters", flush=True)
        simulate_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        parameters = read_pairs(folder / "parameters.txt")
        leak = read_pairs(folder / "leak.txt")

        # Build the model
        build = folder / "build"
        simulate.build(build)
        start = resource.getrusage(resource.RUSAGE_CHILDREN)

        # Compare the leak a cycle with the transistor run
        cycles = int(leak["leak_cycles"])
        measured = [leak[f"leak_v_{k}"] for k in range(1, cycles + 1)]
        predicted = simulate.run_leak(build, folder / "parameters.txt", start=leak["leak_v0"], cycles=cycles)
        leak_measured = leak_per_cycle(leak["leak_v0"], measured)
        leak_model = leak_per_cycle(leak["leak_v0"], predicted)

        # Sweep the amplitude with noise, then refine around the peak
        sweep = {}
        for dbfs in COARSE_DBFS:
            print(f"model bench: {dbfs} dBFS", flush=True)
            sweep[dbfs], bits = record(build, parameters, dbfs, noise=True)
            if dbfs == THD_DBFS:
                write_bits(folder / "spectrum_bits.txt", bits)
        best = max(sweep, key=lambda level: sweep[level]["sndr_db"])
        for dbfs in (best - 0.5, best + 0.25):
            if dbfs <= -0.5 and dbfs not in sweep:
                sweep[dbfs] = record(build, parameters, dbfs, noise=True)[0]
        best = max(sweep, key=lambda level: sweep[level]["sndr_db"])

        # Take THD with the noise generators off
        thd, bits = record(build, parameters, THD_DBFS, noise=False)
        write_bits(folder / "thd_bits.txt", bits)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        model_cpu = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
        records = len(sweep) + 1
    except (BenchError, simulate.ModelError, spectrum.SpectrumError, ValueError, KeyError, OSError) as failure:
        print(f"model bench: error: {failure!r}", file=sys.stderr)
        return 1

    # Keep the sweep for the datasheet's plot
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbfs", "signal_dbfs", "sndr_db", "thd_dbc"])
        for dbfs in sorted(sweep):
            row = sweep[dbfs]
            writer.writerow([dbfs, f"{row['signal_dbfs']:.3f}", f"{row['sndr_db']:.3f}", f"{row['thd_dbc']:.3f}"])

    noise = noise_estimate(parameters)
    print("model bench: thd_dbc is taken with the noise generators off; sndr with them on, seed", SEED)
    print(f"leak_measured = {leak_measured:.6g}")
    print(f"leak_model = {leak_model:.6g}")
    print(f"leak_ratio = {leak_measured / leak_model:.4f}")
    print(f"sndr_peak_db = {sweep[best]['sndr_db']:.2f}")
    print(f"sndr_peak_dbfs = {best:.2f}")
    print(f"thd_dbc = {thd['thd_dbc']:.2f}")
    for name, value in noise.items():
        print(f"{name} = {value:.2f}")
    rms = FULL_SCALE_DCAP * 10 ** (-3 / 20) / math.sqrt(2)
    print(f"noise_snr_m3dbfs_db = {20 * math.log10(rms / (noise['inband_noise_af'] * 1e-18)):.2f}")
    print(f"model_cpu_s_per_record = {model_cpu / records:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

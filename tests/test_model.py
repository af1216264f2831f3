#!/usr/bin/env python3
"""Checks of the real-number model on the nominal stimulus set"""

import math
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

from inband import noise_estimate  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402

NOMINAL = os.path.join(HERE, "..", "model", "nominal.txt")

# Densities of the architecture at DC, and the window that the finite-gain
# leak and a 256-cycle count leave
DENSITIES = [(0.25e-12, 0.675), (-0.5e-12, 0.15), (0.5e-12, 0.85)]
DENSITY_WINDOW = 0.006

# Each noise source injected alone must measure within 0.5 dB of its
# estimate in the same bins. Flicker noise spreads most from record to
# record, so it gets twice the seeds.
NOISE_SEEDS = {"ktc": range(101, 117), "ota_thermal": range(101, 117), "ota_flicker": range(101, 133)}
NOISE_TOLERANCE_DB = 0.5
SAMPLES = 65536
TONE_BIN = 13

failures = []


def check(name, passed, detail):
    print(f"{'pass' if passed else 'FAIL'} {name}: {detail}", flush=True)
    if not passed:
        failures.append(name)


def expect_error(name, action):
    try:
        action()
    except simulate.ModelError as error:
        check(name, True, f"refused ({str(error).splitlines()[0]})")
        return
    check(name, False, "ran without an error")


def write_variant(folder, name, change):
    pairs = simulate.read_parameters(NOMINAL)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for key, value in pairs:
            line = change(key, value)
            if line is not None:
                handle.write(line + "\n")
    return path


def noise_alone(key, value, source):
    """Keep one noise source, raised 20 dB, and silence the others."""
    sources = {"temp_c": "ktc", "ota1_noise_white": "ota_thermal", "ota1_noise_flicker": "ota_flicker"}
    gain = 100.0 if sources.get(key) == source else 0.0
    if key == "temp_c":
        return f"{key}={(float(value) + 273.15) * gain - 273.15!r}"
    if key in sources:
        return f"{key}={float(value) * gain!r}"
    if key.startswith("ota2_noise_"):
        return f"{key}=0.0"
    return f"{key}={value}"


def check_noise_sources(folder, verilator):
    # Raise each source 20 dB, so that the quantization noise (about 2.4 aF
    # at -6 dBFS) adds less than 0.01 dB to it. The estimate scales alike.
    for source, seeds in NOISE_SEEDS.items():
        path = write_variant(folder, f"{source}.txt", lambda key, value: noise_alone(key, value, source))
        parameters = {key: float(value) for key, value in simulate.read_parameters(path)}
        fclk = parameters["fclk"]
        amplitude = 0.5e-12 * 10 ** (-6 / 20)
        results = []
        for seed in seeds:
            bits = simulate.run_record(verilator, path, amplitude, TONE_BIN * fclk / SAMPLES, 0.0, SAMPLES, 512,
                                       seed=seed, noise=True)
            record = [1.0 if bit else -1.0 for bit in bits]
            results.append(spectrum.measure(record, fclk, TONE_BIN, 1000.0))
        average = spectrum.average(results)

        # Refer the noise to the input through the tone's own amplitude
        measured = amplitude ** 2 / 2 * 10 ** (-average["sndr_db"] / 10)
        bins = spectrum.noise_bins(SAMPLES, fclk, TONE_BIN, 1000.0)
        estimate = noise_estimate(parameters, bins, SAMPLES)[source] ** 2
        gap = 10 * math.log10(measured / estimate)
        check(f"noise {source} alone", abs(gap) <= NOISE_TOLERANCE_DB,
              f"{math.sqrt(measured) * 1e18:.2f} aF over {len(results)} seeds (one record spreads "
              f"{average['spread_db']:.2f} dB) against {math.sqrt(estimate) * 1e18:.2f} aF estimated, "
              f"{gap:+.2f} dB")


def main():
    with tempfile.TemporaryDirectory() as folder:
        verilator = simulate.build(os.path.join(folder, "verilator"), "verilator")
        icarus = simulate.build(os.path.join(folder, "icarus"), "icarus")
        values = dict(simulate.read_parameters(NOMINAL))

        # Densities at DC, noise off
        for offset, design in DENSITIES:
            bits = simulate.run_record(verilator, NOMINAL, 0.0, 0.0, offset, 256, 32, noise=False)
            density = sum(bits) / len(bits)
            check(f"density at {offset * 1e12:+.2f} pF", abs(density - design) <= DENSITY_WINDOW,
                  f"{density:.4f} against {design}")

        # Stability to 0.95 of the loop's full scale
        cfb1 = float(values["cfb1"])
        for sign in (1, -1):
            offset = sign * 0.95 * 2 * cfb1 * 0.5
            bits = simulate.run_record(verilator, NOMINAL, 0.0, 0.0, offset, 4096, 256, noise=False)
            density = sum(bits) / len(bits)
            expected = 0.5 + offset / (2 * cfb1)
            check(f"stability at {offset * 1e12:+.3f} pF", abs(density - expected) <= 0.01,
                  f"{density:.4f} against {expected:.4f}")

        # TEST mode in both polarities
        for tpol, design in ((False, 0.75), (True, 0.25)):
            bits = simulate.run_record(verilator, NOMINAL, 0.0, 0.0, 0.0, 256, 32, noise=False,
                                       test=True, tpol=tpol)
            density = sum(bits) / len(bits)
            check(f"test mode, tpol {int(tpol)}", abs(density - design) <= DENSITY_WINDOW,
                  f"{density:.4f} against {design}")

        # Leak of the first integrator against CX/(A CINT)
        start, cycles = 0.2, 16
        leak = simulate.leak_per_cycle(start, simulate.run_leak(verilator, NOMINAL, start, cycles))
        predicted = float(values["cx1"]) * float(values["ota1_inv_gain_0"]) / float(values["cint1"])
        check("leak per cycle", abs(leak / predicted - 1) <= 0.05, f"{leak:.6f} against {predicted:.6f}")

        # Same bits from both simulators
        for noise in (False, True):
            first = simulate.run_record(verilator, NOMINAL, 0.25e-12, 1000.0, 0.1e-12, 2048, 32, seed=5, noise=noise)
            second = simulate.run_record(icarus, NOMINAL, 0.25e-12, 1000.0, 0.1e-12, 2048, 32, seed=5, noise=noise)
            check(f"Icarus against Verilator, noise {int(noise)}", first == second,
                  f"{sum(a != b for a, b in zip(first, second))} bits differ")

        # Seeds that differ give records that differ
        first = simulate.run_record(verilator, NOMINAL, 0.25e-12, 1000.0, 0.0, 2048, 32, seed=1)
        second = simulate.run_record(verilator, NOMINAL, 0.25e-12, 1000.0, 0.0, 2048, 32, seed=2)
        check("seeds differ", first != second, f"{sum(a != b for a, b in zip(first, second))} bits differ")

        # Each noise source alone against its estimate
        check_noise_sources(folder, verilator)

        # Refuse a missing, a garbled and an absent parameter file
        missing = write_variant(folder, "missing.txt", lambda key, value: None if key == "cg1" else f"{key}={value}")
        for simulator, built in (("verilator", verilator), ("icarus", icarus)):
            expect_error(f"missing cg1 in {simulator}",
                         lambda built=built: simulate.run_record(built, missing, 0.0, 0.0, 0.0, 16, 0))
        garbled = write_variant(folder, "garbled.txt",
                                lambda key, value: f"{key}=1.0e-12x" if key == "cl1" else f"{key}={value}")
        expect_error("garbled cl1", lambda: simulate.run_record(verilator, garbled, 0.0, 0.0, 0.0, 16, 0))
        absent = os.path.join(folder, "absent.txt")
        expect_error("absent file", lambda: simulate.run_record(verilator, absent, 0.0, 0.0, 0.0, 16, 0))
        expect_error("build into the source tree", lambda: simulate.build(os.path.join(HERE, "..", "model", "obj")))

    print(f"{len(failures)} model checks failed" if failures else "every model check passed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

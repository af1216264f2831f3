#!/usr/bin/env python3
"""Checks of the real-number model on the nominal stimulus set"""

import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import simulate  # noqa: E402

NOMINAL = os.path.join(HERE, "..", "model", "nominal.txt")

# Densities of the architecture at DC, and the window that the finite-gain
# leak and a 256-cycle count leave
DENSITIES = [(0.25e-12, 0.675), (-0.5e-12, 0.15), (0.5e-12, 0.85)]
DENSITY_WINDOW = 0.006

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

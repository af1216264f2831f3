#!/usr/bin/env python3
"""Model measurement tests"""

import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
sys.path.insert(0, str(ROOT / "model"))

from inband import noise_estimate  # noqa: E402
import spectrum  # noqa: E402
from measures import density_error, leak_per_cycle, recovery  # noqa: E402

FS = 512e3
SAMPLES = 65536

results = []


def report(name, ok, detail):
    word = "pass" if ok else "FAIL"
    results.append(word)
    print(f"{word}  {name}: {detail}", flush=True)


def synthetic(case):
    """Build a record from a case of spectrum_records.toml."""
    n = np.arange(SAMPLES)
    tone = lambda bin_, amplitude, phase=0.0: amplitude * np.sin(2 * np.pi * bin_ * n / SAMPLES + phase)
    record = tone(case["tone_bin"], case["amplitude"])

    # Spread the noise power over small tones clear of DC, the tones and the harmonics
    band = int(1000.0 * SAMPLES / FS)
    centres = [k * case["tone_bin"] for k in range(1, 10)] + [case.get("harmonic_bin", 0)]
    taken = {centre + d for centre in centres for d in range(-spectrum.GUARD - 1, spectrum.GUARD + 2)}
    bins = [b for b in range(spectrum.GUARD + 2, band - spectrum.GUARD, 3) if b not in taken]
    generator = np.random.default_rng(case["seed"])
    each = np.sqrt(2 * case["noise_power"] / len(bins))
    for b in bins:
        record += tone(b, each, generator.uniform(0, 2 * np.pi))

    # Add the harmonic and the shaped noise far out of band
    if "harmonic_bin" in case:
        record += tone(case["harmonic_bin"], case["harmonic_amplitude"], 0.3)
    white = np.fft.rfft(generator.standard_normal(SAMPLES))
    white[:int(2000.0 * SAMPLES / FS)] = 0.0
    white = np.fft.irfft(white, SAMPLES)
    record += white * np.sqrt(case["outband_power"] / np.mean(white ** 2))
    return record


def check_records():
    cases = tomllib.loads((CASES / "spectrum_records.toml").read_text())
    readings = {}
    for name, case in cases.items():
        got = spectrum.measure(synthetic(case), FS, case["tone_bin"], full_scale=0.7)
        readings[name] = got
        for figure in ("sndr_db", "thd_dbc", "signal_dbfs"):
            if figure in case:
                ok = abs(got[figure] - case[figure]) <= 0.5
                report(f"spectrum {name}", ok, f"{figure} = {got[figure]:.2f} (expected {case[figure]} +- 0.5)")
        if "thd_below_dbc" in case:
            ok = got["thd_dbc"] < case["thd_below_dbc"]
            report(f"spectrum {name}", ok, f"thd_dbc = {got['thd_dbc']:.1f} (expected below {case['thd_below_dbc']})")

    # Check that a factor of two and a harmonic on the wrong bin read differently
    pairs = [("double_amplitude", "sndr_db"), ("double_amplitude", "signal_dbfs"), ("harmonic_off_bin", "thd_dbc")]
    for name, figure in pairs:
        gap = abs(readings[name][figure] - readings["known"][figure])
        report(f"spectrum {name} against known", gap > 3.0, f"{figure} differs by {gap:.2f} dB (must exceed 3)")


def check_average():
    # Check two records whose noise differs threefold, and a lone record
    cases = tomllib.loads((CASES / "spectrum_records.toml").read_text())
    quiet = dict(cases["known"])
    loud = dict(quiet, noise_power=3 * quiet["noise_power"])
    results = [spectrum.measure(synthetic(case), FS, case["tone_bin"], full_scale=0.7) for case in (quiet, loud)]
    got = spectrum.average(results)

    # The noise and harmonic powers are 1.225e-9 and 2.45e-9 against a sine of 0.06125
    for figure, expected in (("sndr_db", 75.23), ("spread_db", 2.13)):
        ok = abs(got[figure] - expected) <= 0.05
        report("spectrum average", ok, f"{figure} = {got[figure]:.2f} (expected {expected} +- 0.05)")
    try:
        spectrum.average(results[:1])
        report("spectrum average of one record", False, "averaged a lone record")
    except spectrum.SpectrumError as error:
        report("spectrum average of one record", True, f"refused ({error})")


def check_noise_estimate():
    # Check the counted bins and each source's estimate against hand sums
    case = tomllib.loads((CASES / "noise_estimate.toml").read_text())
    record = case["record"]
    bins = spectrum.noise_bins(record["samples"], record["fs"], record["tone_bin"], record["band_hz"])
    counted = (len(bins), int(bins[0]), int(bins[-1]))
    expected = (record["bins"], record["first_bin"], record["last_bin"])
    tone_clear = all(abs(int(k) - record["tone_bin"]) > spectrum.GUARD for k in bins)
    report("noise bins", counted == expected and tone_clear,
           f"{counted[0]} bins from {counted[1]} to {counted[2]} (expected {expected[0]} from {expected[1]} "
           f"to {expected[2]}, clear of the tone)")
    got = noise_estimate(case["parameters"], bins, record["samples"])
    for name, value in case["expected_af"].items():
        ok = abs(got[name] * 1e18 - value) <= 0.01
        report(f"noise estimate {name}", ok, f"{got[name] * 1e18:.3f} aF (expected {value} +- 0.01)")

    # Check that counting from bin 1 reads more flicker
    wider = np.arange(1, bins[-1] + 1)
    more = noise_estimate(case["parameters"], wider, record["samples"])["ota_flicker"]
    report("noise estimate from bin 1", more > 1.1 * got["ota_flicker"],
           f"{more * 1e18:.2f} aF against {got['ota_flicker'] * 1e18:.2f} aF")


def check_bad_records():
    command = [sys.executable, str(ROOT / "model" / "spectrum.py"), "--samples", str(SAMPLES), "--fs", str(FS),
               "--tone-bin", "13"]
    with tempfile.TemporaryDirectory() as folder:
        missing = Path(folder) / "missing.bits"
        for name, path in [("missing record", missing), ("garbled record", CASES / "spectrum_garbled.bits"),
                           ("short record", CASES / "spectrum_short.bits")]:
            done = subprocess.run(command + [str(path)], capture_output=True, text=True)
            ok = done.returncode != 0 and "error" in done.stderr and "sndr_db" not in done.stdout
            report(f"spectrum {name}", ok, f"exit {done.returncode}: {done.stderr.strip()}")

    # Check that a tone away from the stated bin is refused
    case = tomllib.loads((CASES / "spectrum_records.toml").read_text())["known"]
    try:
        spectrum.measure(synthetic(case), FS, 17)
        report("spectrum tone off its bin", False, "measured a tone that is not at bin 17")
    except spectrum.SpectrumError as error:
        report("spectrum tone off its bin", True, f"refused ({error})")


def check_density_error():
    # Check unequal values in both orders, and equal values
    for model, transistor, expected in [(0.650, 0.690, 0.040), (0.690, 0.650, 0.040), (0.6718, 0.6718, 0.0)]:
        got = density_error(model, transistor)
        report("density_error", abs(got - expected) < 1e-12,
               f"model {model}, transistors {transistor}: {got:.4f} (expected {expected})")
    for bad in [(float("nan"), 0.6), (0.6, None), (1.2, 0.6)]:
        try:
            density_error(*bad)
            report("density_error", False, f"accepted {bad}")
        except ValueError as error:
            report("density_error", True, f"refused {bad} ({error})")


def check_leak():
    # Check a known decay of 1 % a cycle in both signs, and a growth
    for v0, ratio, expected in [(0.3, 0.99, 0.01), (-0.3, 0.99, 0.01), (0.3, 1.02, -0.02)]:
        values = [v0 * ratio ** k for k in range(1, 17)]
        got = leak_per_cycle(v0, values)
        report("leak_per_cycle", abs(got - expected) < 1e-9, f"v0 {v0}, ratio {ratio}: {got:.6f} (expected {expected})")
    for v0, values in [(0.3, [0.1, -0.05]), (0.3, []), (0.0, [0.1])]:
        try:
            leak_per_cycle(v0, values)
            report("leak_per_cycle", False, f"accepted {v0}, {values}")
        except ValueError as error:
            report("leak_per_cycle", True, f"refused {v0}, {values} ({error})")


def check_recovery():
    # Check the pattern of tests/cases/recovery_known.spice, which recovers in 36 cycles
    bits = [1 if k < 104 or (k - 104) % 4 != 3 else 0 for k in range(288)]
    got = recovery(bits, 64, 32, 160)
    report("recovery", got == (1.0, 0.75, 36), f"ones to cycle 103, then 1110: {got} (expected (1.0, 0.75, 36))")

    # Check that a record still overloaded near its end, or too short, is refused
    late = [1 if k < 150 or (k - 150) % 4 != 3 else 0 for k in range(288)]
    for name, bad in [("ones to cycle 149", (late, 64, 32, 160)), ("100 bits", (bits[:100], 64, 32, 160))]:
        try:
            recovery(*bad)
            report("recovery", False, f"accepted {name}")
        except ValueError as error:
            report("recovery", True, f"refused {name} ({error})")


def main():
    check_records()
    check_average()
    check_noise_estimate()
    check_bad_records()
    check_density_error()
    check_leak()
    check_recovery()
    failed = results.count("FAIL")
    print(f"{results.count('pass')} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

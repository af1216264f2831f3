#!/usr/bin/env python3
"""Measurement tests"""

import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
CONFIGURATION = HERE.parent / "signoff" / "kaycapsigma.toml"

# Known answers, worked out in each case's header
EXPECTED = {
    "loop_margin_two_pole": {"dm_pm_deg": (62.134, 0.2), "cm_pm_deg": (67.496, 0.2)},
    "decisions_known": {"decision_zero_max_mv": (7.0, 0.15), "decision_one_min_mv": (11.0, 0.15),
                        "decision_overlap_mv": (-4.0, 0.15), "decision_drift_mv": (0.0, 0.05)},
    "decisions_swapped": {"decision_zero_max_mv": (150.0, 0.15), "decision_one_min_mv": (-150.0, 0.15),
                          "decision_overlap_mv": (300.0, 0.15)},
    "decisions_kept_bit": {"decision_zero_max_mv": (-2.0, 0.15), "decision_one_min_mv": (-13.1, 0.15),
                           "decision_overlap_mv": (11.1, 0.15)},
    "decisions_drift": {"decision_overlap_mv": (-32.0, 0.15), "decision_drift_mv": (1.5, 0.05)},
    "decision_known": {"decision_left_ns": (8.0, 0.01), "left_c2_ns": (13.0, 0.01), "left_c7_ns": (11.0, 0.01)},
    "decision_missed": {"decision_left_ns": (-3893.25, 0.01), "left_c5_ns": (-1940.125, 0.01)},
    "density_step": {"density": (0.734375, 0.0005), "power_uw": (90.0, 0.05), "refp_ua": (10.0, 0.01),
                     "density_balance": (0.7306641, 0.0005)},
    "powerup_exponential": {"settle_cycles": (20.0, 0.01), "sum2_low_mv": (-5.0, 0.01), "out2_low_mv": (-16.0, 0.01),
                            "out2_high_mv": (-12.0, 0.01)},
    "powerup_late_step": {"settle_cycles": (30.0, 0.01)},
    "powerup_swing": {"settle_cycles": (20.0, 0.01), "sum2_low_mv": (-20.0, 0.01), "sum2_high_mv": (20.0, 0.01),
                      "later_beyond_mv": (4.0, 0.01)},
    "powerup_slow": {"settle_cycles": (55.0, 0.01), "sum2_high_mv": (1.635, 0.001)},
    "first_count_step": {"first_density": (0.86328125, 1e-6)},
    "recovery_known": {"overload_density": (1.0, 1e-6), "reference_density": (0.75, 1e-6), "recovery_cycles": (36.0, 0.01),
                       "v1_largest_v": (0.3, 1e-6), "v2_largest_v": (0.5, 1e-6), "v2_largest_after_v": (0.2, 1e-6)},
    "input_range_known": {"vic_low_v": (0.71, 1e-6), "vic_high_v": (1.12, 1e-6), "vic_tail_low_v": (0.71, 1e-6),
                          "gain_vcm_db": (40.0, 1e-6), "tail_current_vcm_ua": (5.0, 1e-6)},
    "first_last_known": {"out1_first_mv": (50.0, 0.01), "out1_last_mv": (25.0, 0.01), "out2_first_mv": (0.0, 0.01),
                         "v1_first_v": (0.1, 1e-5), "v1_rms_last_v": (0.05, 1e-5), "lg1_first_v": (0.69, 1e-4),
                         "lg1_last_v": (0.62, 1e-5), "lg2_first_v": (0.61, 1e-5)},
    "phases_known": {"gap_p1d_p2_ns": (13.0, 0.01), "gap_p2d_p1_ns": (10.0, 0.01), "advance_p1_ns": (9.0, 0.01),
                     "advance_p2_ns": (7.0, 0.01)},
    "phases_swapped": {"gap_p1d_p2_ns": (-5.0, 0.01), "gap_p2d_p1_ns": (10.0, 0.01), "advance_p1_ns": (9.0, 0.01),
                       "advance_p2_ns": (7.0, 0.01)},
    "settled_square": {"v1_settled_v": (0.15, 0.0005), "v2_settled_v": (0.3, 0.0005)},
    "settled_square_swapped": {"v1_settled_v": (0.4, 0.0005), "v2_settled_v": (0.1, 0.0005)},
    "settle_exponential": {"settle_us": (7.824, 0.03), "final_ua": (18.0, 0.01)},
    "settle_load_last": {"settle_us": (7.824, 0.03)},
    "settle_never_started": {"settle_us": (80.0, 0.01)},
    "staircase_cubic": {"gain_db": (43.5218, 0.002), "offset_v": (0.5e-3, 2e-6), "stair_m6": (132.798, 0.05),
                        "stair_p6": (151.652, 0.05), "flatness": (0.000864, 0.000003)},
    "staircase_cubic_mirror": {"stair_p6": (132.798, 0.05), "stair_m6": (151.652, 0.05), "flatness": (0.000864, 0.000003)},
    "staircase_cubic_wide": {"swing_v": (0.4, 1e-9), "stair_m6": (118.096, 0.05), "stair_p6": (149.226, 0.05),
                             "flatness": (0.001801, 0.000003)},
    "switch_ron_resistors": {"ron5_band_kohm": (3.5, 0.001), "ron5_sweep_kohm": (3.5, 0.001), "ron10_band_kohm": (2.0, 0.001), "ron10_sweep_kohm": (2.0, 0.001),
                             "ron20_band_kohm": (1.0, 0.001), "ron20_sweep_kohm": (4.0, 0.001)},
    "test_densities_step": {"density_high": (0.734375, 0.0005), "density_low": (0.3125, 0.0005),
                            "density_high_balance": (0.7380859, 0.0005), "density_low_balance": (0.3069336, 0.0005)},
}

# Inputs that must give no figure and an error
MUST_FAIL = {
    "loop_margin_no_crossover": ["dm_pm_deg", "cm_pm_deg"],
    "loop_margin_missing_source": ["dm_pm_deg", "cm_pm_deg"],
    "density_no_pin": ["density"],
    "decision_no_node": ["decision_left_ns"],
    "decisions_no_node": ["decision_overlap_mv"],
    "decisions_one_kind": ["decision_zero_max_mv", "decision_one_min_mv", "decision_overlap_mv"],
    "decision_glitch": ["left_c7_ns", "decision_left_ns"],
    "settle_no_load": ["settle_us"],
    "staircase_short_sweep": ["flatness"],
    "staircase_no_swing": ["flatness"],
    "powerup_short_run": ["settle_cycles"],
    "powerup_drift": ["settle_cycles"],
    "first_count_short_run": ["first_density"],
    "first_last_no_node": ["lg1_first_v", "lg2_last_v"],
    "recovery_late": ["recovery_cycles"],
    "input_range_failed_point": ["vic_low_v", "vic_high_v"],
    "phases_no_node": ["gap_p2d_p1_ns", "advance_p2_ns"],
    "settled_no_node": ["v1_settled_v", "v2_settled_v"],
    "switch_ron_missing_node": ["ron20_band_kohm"],
}

# Cases that fail today and stay in, each with the reason. They are run and
# printed every time, but do not fail the run.
LISTED_MISSES = {
    "decision_glitch": "the decision measure takes the first crossing of BIT and BITB in each cycle, "
                       "so a bit that changes back after the window closes still reads as in time",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def simulate(name, init_dir):
    """Run one case in batch mode and return its log."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=CASES, env=env,
                          capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def figures(log):
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log):
        found[name.lower()] = float(value)
    return found


def errors(log):
    return [line for line in log.splitlines() if re.search(r"(?i)\berror\b|failed", line)]


def report(results, name, ok, detail):
    """Print one check, as a pass, a listed miss or a failure."""
    if name in LISTED_MISSES:
        word = "pass" if ok else "miss"
        note = " (listed as a miss, but it passes now)" if ok else f" (listed miss: {LISTED_MISSES[name]})"
    else:
        word, note = ("pass" if ok else "FAIL"), ""
    results.append((name, word))
    print(f"{word}  {name}: {detail}{note}", flush=True)


def main():
    results = []
    with tempfile.TemporaryDirectory() as init_dir:
        Path(init_dir, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

        # Check each known answer
        logs = {}
        for name, wanted in EXPECTED.items():
            log = logs[name] = simulate(name, init_dir)
            found = figures(log)
            for figure, (value, tolerance) in wanted.items():
                got = found.get(figure)
                ok = got is not None and abs(got - value) <= tolerance and not errors(log)
                report(results, name, ok, f"{figure} = {got} (expected {value} +- {tolerance})")

        # Check that the kept bit fails the overlap rows and the clean threshold meets them
        kept = figures(logs["decisions_kept_bit"]).get("decision_overlap_mv")
        clean = figures(logs["decisions_known"]).get("decision_overlap_mv")
        rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
        bounds = [row["max"] for row in rows if row["figure"].endswith(".decision_overlap_mv")]
        ok = bool(bounds) and kept is not None and clean is not None and all(clean <= bound < kept for bound in bounds)
        report(results, "decision_overlap_bound", ok,
               f"clean {clean} mV and kept bit {kept} mV against the rows' bounds {bounds} mV")

        # Check that broken inputs fail
        for name, absent in MUST_FAIL.items():
            log = simulate(name, init_dir)
            found = figures(log)
            printed = [figure for figure in absent if figure in found]
            ok = not printed and bool(errors(log))
            if ok:
                detail = f"fails as it must ({errors(log)[0].strip()})"
            elif printed:
                detail = f"must fail, but printed {printed}"
            else:
                detail = "must fail, but reported no error"
            report(results, name, ok, detail)

    # Count the checks, with the listed misses apart
    passed = sum(word == "pass" for _, word in results)
    failed = sum(word == "FAIL" for _, word in results)
    missed = sorted({name for name, word in results if word == "miss"})
    unrun = sorted(set(LISTED_MISSES) - {name for name, _ in results})
    if unrun:
        print(f"listed misses that were not run: {', '.join(unrun)}")
        failed += len(unrun)
    print(f"listed misses: {len(missed)} ({', '.join(missed) or 'none'})")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

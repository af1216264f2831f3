#!/usr/bin/env python3
"""Model overload recovery"""

import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import simulate  # noqa: E402
from bench import BenchError, simulate_parameters  # noqa: E402
from measures import recovery  # noqa: E402

# The stimulus of benches/overload.spice: pressed for 64 cycles, then
# released to +-0.25 pF, 288 cycles in all, the reference from the last 128,
# and the largest v1 and v2 after the first 32 cycles and after the step.
# Each press is named as in make overload's table.
PRESSES = {"p060": 0.6e-12, "m060": -0.6e-12, "p100": 1.0e-12, "m100": -1.0e-12}
AFTER = 0.25e-12
STEP_CYCLE = 64
CYCLES = 288
WINDOW = 32
REFERENCE_FROM = CYCLES - 128
SETTLE = 32
SEED = 1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(build, parameters, name, press, settle=0):
    """Run the model pressed and released, and return its bits and largest v1 and v2.

    The harness records the cycles from settle on, and takes the largest v1 and v2 over them.
    """
    bits_file = build / f"bits_{name}.txt"
    release = AFTER if press > 0 else -AFTER
    stimulus = [f"+offset={press!r}", f"+step_cycle={STEP_CYCLE}", f"+step_offset={release!r}",
                f"+samples={CYCLES - settle}", f"+settle={settle}", f"+seed={SEED}", "+noise=1",
                f"+bits={bits_file}"]
    result = simulate.call(simulate.command(build, "record") + simulate.plusargs(simulate.read_parameters(parameters))
                           + stimulus, "model overload record")
    largest = re.search(rf"largest v1 ({NUMBER}) V and v2 ({NUMBER}) V", result.stdout)
    text = bits_file.read_text()
    if not largest or len(text) != CYCLES - settle or set(text) - {"0", "1"}:
        raise simulate.ModelError(f"the overload record gave {len(text)} bits or no largest v1 and v2:\n"
                                  f"{result.stdout}")
    return [int(character) for character in text], float(largest.group(1)), float(largest.group(2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--again", help="folder of an earlier run whose parameters and build to take again")
    arguments = parser.parse_args()
    try:
        if arguments.again:
            # Take an earlier run's parameters and model build
            folder = Path(arguments.again)
            build = folder / "build"
        else:
            # Simulate the model's parameters at this corner
            for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if not os.environ.get(name):
                    raise BenchError(f"{name} is not set")
            folder = Path(os.environ["SIGNOFF_DIR"])
            print("overload: simulating the model's parameters", flush=True)
            simulate_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
            build = Path(simulate.build(folder / "build", "icarus", ["record"]))

        # Press and release, and read the recovery as on the transistors
        # The same seed gives the same cycles in every record, so the later
        # records only read the largest v1 and v2 over fewer cycles.
        figures = []
        for name, press in PRESSES.items():
            parameters = folder / "parameters.txt"
            bits, _, _ = run(build, parameters, name, press)
            _, v1, v2 = run(build, parameters, name, press, SETTLE)
            _, v1_after, v2_after = run(build, parameters, name, press, STEP_CYCLE)
            overload, reference, cycles = recovery(bits, STEP_CYCLE, WINDOW, REFERENCE_FROM)
            print(f"overload: pressed to {press:.3g} F, {sum(bits)} ones of {CYCLES}: "
                  f"{''.join(map(str, bits))}", flush=True)
            figures += [(f"overload_density_{name}", overload), (f"reference_density_{name}", reference),
                        (f"recovery_cycles_{name}", cycles), (f"v1_largest_{name}_v", v1),
                        (f"v2_largest_{name}_v", v2), (f"v1_largest_after_{name}_v", v1_after),
                        (f"v2_largest_after_{name}_v", v2_after)]
    except (BenchError, simulate.ModelError, ValueError, OSError) as failure:
        print(f"overload: error: {failure}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

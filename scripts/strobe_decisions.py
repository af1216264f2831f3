#!/usr/bin/env python3
"""Loop decisions against v2 at the strobe"""

# Usage: strobe_decisions.py RUN.raw SETTLE DECIDED [VDD]
# RUN.raw is an ASCII raw file (set filetype=ascii) of a loop bench that saves
# v(bs), v(xchip.v2p), v(xchip.v2n), v(decision_held) and v(xchip.xcore.p1).

import sys

import numpy as np

FCLK = 512e3


def read_raw(path):
    """Return the vectors of an ASCII raw file by name."""
    names = []
    with open(path) as raw:
        for line in raw:
            if line.startswith("Variables:"):
                break
        for line in raw:
            if line.startswith("Values:"):
                break
            names.append(line.split()[1])
        values = raw.read().split()
    width = len(names) + 1
    points = len(values) // width
    if points < 2:
        sys.exit(f"strobe_decisions: {path} holds no points")
    data = np.array(values[:points * width], dtype=float).reshape(points, width)[:, 1:]
    return {name: data[:, i] for i, name in enumerate(names)}


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: strobe_decisions.py RUN.raw SETTLE DECIDED [VDD]")
    path, settle, decided = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    vdd = float(sys.argv[4]) if len(sys.argv) > 4 else 1.8
    vectors = read_raw(path)
    time = vectors["time"]
    v2 = vectors["v(xchip.v2p)"] - vectors["v(xchip.v2n)"]
    p1 = vectors["v(xchip.xcore.p1)"]
    print(f"strobe_decisions: {path}, {len(time)} points")

    # Read each cycle at P1's rise through half supply
    wrong, strobe_v2, drift, steps, ones = [], [], [], [], 0
    for cycle in range(settle, decided):
        start = cycle / FCLK
        if start + 0.3 / FCLK > time[-1]:
            sys.exit(f"strobe_decisions: the run ends before cycle {cycle}")
        first = np.searchsorted(time, start)
        rise = first + np.argmax(p1[first:] > vdd / 2)
        crossing = time[rise - 1] + (vdd / 2 - p1[rise - 1]) / (p1[rise] - p1[rise - 1]) * (time[rise] - time[rise - 1])
        at_strobe = np.interp(crossing, time, v2)
        middle = start + 0.25 / FCLK
        bit = np.interp(middle, time, vectors["v(bs)"]) > vdd / 2
        held = np.interp(middle, time, vectors["v(decision_held)"])
        ones += bit
        strobe_v2.append(at_strobe)
        drift.append(at_strobe - held)
        steps.append(time[rise] - time[rise - 1])
        if bit != (at_strobe > 0):
            wrong.append((cycle, at_strobe))

    # Print the counts
    strobe_v2, drift, steps = map(np.array, (strobe_v2, drift, steps))
    print(f"cycles {len(steps)}, ones {ones}")
    print(f"decisions against v2 at the strobe: {len(wrong)}")
    for cycle, value in wrong:
        print(f"  cycle {cycle}: v2 {value * 1e3:+.2f} mV")
    print(f"largest drift from the hold to the strobe: {np.max(np.abs(drift)) * 1e3:.2f} mV")
    print(f"step across P1's rise: median {np.median(steps) * 1e9:.3f} ns, largest {np.max(steps) * 1e9:.3f} ns")


if __name__ == "__main__":
    main()

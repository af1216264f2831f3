#!/usr/bin/env python3
"""Overload recovery table"""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ["overload_density", "reference_density", "recovery_cycles", "v1_largest_v", "v2_largest_v",
           "v1_largest_after_v", "v2_largest_after_v"]

# The presses of make overload, as signoff names their runs and the model
# bench its figures
PRESSES = [("0.6p", "p060"), ("-0.6p", "m060"), ("1p", "p100"), ("-1p", "m100")]


def figures(log):
    """Read every 'name = number' line of a run log, the last of each name."""
    text = Path(log).read_text()
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def main():
    if len(sys.argv) != 3:
        print("usage: overload_table.py TRANSISTOR_RUNS MODEL_RUNS", file=sys.stderr)
        return 1
    transistors, model = Path(sys.argv[1]), Path(sys.argv[2])
    rows = []

    # Read the transistor runs at tt, one a press
    for press, name in PRESSES:
        log = transistors / "overload" / f"tt_press_{press}" / "run.log"
        found = figures(log) if log.is_file() else {}
        rows.append((f"transistors, tt, {press}F", [found.get(figure) for figure in FIGURES]))

    # Read the model runs at each corner
    for corner in ("tt", "ss_cold", "ff_hot"):
        log = model / "overload_model" / corner / "command.log"
        found = figures(log) if log.is_file() else {}
        for press, name in PRESSES:
            keys = [f"{figure}_{name}" if not figure.endswith("_v") else f"{figure[:-2]}_{name}_v"
                    for figure in FIGURES]
            rows.append((f"model, {corner}, {press}F", [found.get(key) for key in keys]))

    # Print the table, with a missing figure as a failure
    print("| run | density pressed | reference density | recovery (cycles) | largest v1 (V) | largest v2 (V) "
          "| largest v1 after the step (V) | largest v2 after the step (V) |")
    print("|---|---|---|---|---|---|---|---|")
    missing = 0
    for label, values in rows:
        missing += values.count(None)
        cells = ["missing" if value is None else f"{value:.4g}" for value in values]
        print(f"| {label} | " + " | ".join(cells) + " |")
    if missing:
        print(f"overload table: error: {missing} figures are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

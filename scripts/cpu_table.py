#!/usr/bin/env python3
"""CPU table of a sign-off run"""

# Reads every ngspice run that a `signoff run` left under build/signoff/NAME
# and prints a markdown table of the seconds each bench and each planted
# fault took. A run is timed from its command file, which signoff writes as
# it starts ngspice, to the last write of its log. Each run is one ngspice
# process on one thread, so on a machine that runs no more processes than it
# has cores this is its CPU time. A run without its command file fails.
#   cpu_table.py build/signoff/kaycapsigma [build/signoff/integrator1 ...]

import sys
from collections import defaultdict
from pathlib import Path



def seconds(log):
    """Return the seconds from a run's start to its log's last write."""
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        sys.exit(f"cpu_table: {command} is missing, so the run cannot be timed")
    return log.stat().st_mtime - command.stat().st_mtime


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: cpu_table.py RUN_FOLDER [RUN_FOLDER ...]")
    print("| configuration | bench or fault | runs | run folders | seconds a run | seconds in all |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for folder in map(Path, sys.argv[1:]):
        if not (folder / "report.json").is_file():
            sys.exit(f"cpu_table: {folder} holds no finished sign-off run")
        print(f"cpu_table: reading {folder}", file=sys.stderr)

        # Group the bench runs by bench, and every run of a fault under that fault
        groups = defaultdict(list)
        for log in sorted(folder.glob("spec/*/*/run.log")):
            groups[("bench", log.parent.parent.name)].append(log)
        for log in sorted(folder.glob("faults/*/**/spec/*/*/run.log")):
            fault = log.relative_to(folder / "faults").parts[0]
            groups[("fault", fault)].append(log)

        # Print one line a group
        for (kind, name), logs in groups.items():
            times = [seconds(log) for log in logs]
            places = ", ".join(sorted({log.parent.name for log in logs}))
            label = name if kind == "bench" else f"fault {name}"
            print(f"| {folder.name} | {label} | {len(times)} | {places} | "
                  f"{sum(times) / len(times):.0f} | {sum(times):.0f} |")
            total += sum(times)
    print(f"\nIn all: {total:.0f} s ({total / 60:.0f} minutes) of ngspice runs.")


if __name__ == "__main__":
    main()

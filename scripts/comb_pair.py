#!/usr/bin/env python3
"""Placed comb against the fixed comb of an earlier commit"""

# Usage:
#   comb_pair.py write RUN.sp BENCH FOLDER SETTLE COUNT COMMIT
#   comb_pair.py compare FOLDER FIRST LAST
# write takes the deck that signoff wrote for a loop bench with the placed
# comb (RUN.sp, with cells.spice beside it) and writes FOLDER/new.sp, the same
# deck with the counted run's vectors written to new.raw, and FOLDER/old.sp,
# the bench of COMMIT with the same corner, sample and cells, to be run as
# ngspice -b -r old.raw old.sp. Both run SETTLE + COUNT cycles. compare reads
# both raw files and prints, for cycles FIRST to LAST, the cycles whose bits
# differ and each run's decisions against the sign of v2 at P1's rise.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FCLK = 512e3


def committed(commit, path):
    """Return a file's text at a commit."""
    done = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{path}"],
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"comb_pair: {path} is not in commit {commit}")
    return done.stdout


def inline(commit, path):
    """Return a deck of a commit with its includes written out."""
    lines = []
    for line in committed(commit, path).splitlines():
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            lines.append(inline(commit, os.path.normpath(str(Path(path).parent / found.group(1)))))
        else:
            lines.append(line)
    return "\n".join(lines)


def write(run_sp, bench, folder, settle, count, commit):
    lines = Path(run_sp).read_text().splitlines()

    # Keep signoff's corner lines and its closing parameters
    cut = next(i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    closing = max(i for i, line in enumerate(lines) if line.startswith(".param vdd="))
    window = f".param count={count} settle={settle}"
    tail = [line for line in lines[closing:] if line.strip().lower() != ".end" and not line.startswith(".param count=")]

    # Write the earlier bench with the same corner, sample and cells
    body = [line for line in inline(commit, f"benches/{bench}.spice").splitlines()[1:]
            if line.strip().lower() != ".end"]
    (folder / "old.sp").write_text("\n".join(lines[:cut + 1] + body + tail + [window, ".end"]) + "\n")

    # Write the placed-comb deck with the counted run's vectors saved
    new = [line for line in lines if not line.startswith(".param count=")]
    counted = [i for i, line in enumerate(new) if line.startswith("tran 1n $&run_stop")]
    if len(counted) != 1:
        sys.exit(f"comb_pair: {run_sp} has {len(counted)} counted transients, not one")
    new.insert(counted[0] + 1, "write new.raw v(bs) v(xchip.v2p) v(xchip.v2n) v(decision_held) v(xchip.xcore.p1)")
    end = max(i for i, line in enumerate(new) if line.strip().lower() == ".end")
    (folder / "new.sp").write_text("\n".join(new[:end] + [window] + new[end:]) + "\n")
    print(f"comb_pair: wrote {folder}/old.sp and {folder}/new.sp")


def read_raw(path):
    """Return the vectors of a binary raw file by name."""
    data = path.read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode().splitlines()
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    values = np.frombuffer(body[:points * count * 8], dtype=np.float64).reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def decisions(vectors, first, last):
    """Return each cycle's bit and v2 at P1's rise through half supply."""
    time, p1 = vectors["time"], vectors["v(xchip.xcore.p1)"]
    v2 = vectors["v(xchip.v2p)"] - vectors["v(xchip.v2n)"]
    half = p1.max() / 2
    bits, strobed = [], []
    for cycle in range(first, last + 1):
        start = np.searchsorted(time, cycle / FCLK)
        rise = start + np.argmax(p1[start:] > half)
        crossing = time[rise - 1] + (half - p1[rise - 1]) / (p1[rise] - p1[rise - 1]) * (time[rise] - time[rise - 1])
        strobed.append(np.interp(crossing, time, v2))
        bits.append(np.interp((cycle + 0.25) / FCLK, time, vectors["v(bs)"]) > half)
    return np.array(bits), np.array(strobed)


def compare(folder, first, last):
    runs = {}
    for name in ("old", "new"):
        path = folder / f"{name}.raw"
        if not path.is_file():
            sys.exit(f"comb_pair: {path} is missing")
        runs[name] = decisions(read_raw(path), first, last)

    # Print the differing bits and the decisions against v2
    differ = np.nonzero(runs["old"][0] != runs["new"][0])[0] + first
    print(f"cycles {first} to {last}: ones {runs['old'][0].sum()} and {runs['new'][0].sum()}, "
          f"{len(differ)} differ {differ.tolist()}")
    for name, (bits, strobed) in runs.items():
        against = [f"{first + i} ({strobed[i] * 1e3:+.2f} mV)" for i in np.nonzero(bits != (strobed > 0))[0]]
        print(f"{name}: {len(against)} against v2 at the strobe {', '.join(against)}")


def main():
    if len(sys.argv) == 8 and sys.argv[1] == "write":
        write(sys.argv[2], sys.argv[3], Path(sys.argv[4]), int(sys.argv[5]), int(sys.argv[6]), sys.argv[7])
    elif len(sys.argv) == 5 and sys.argv[1] == "compare":
        compare(Path(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4]))
    else:
        sys.exit(__doc__ + "\nusage: comb_pair.py write RUN.sp BENCH FOLDER SETTLE COUNT COMMIT | compare FOLDER FIRST LAST")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Merged fingers against Magic's extraction in a short modulator run"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from merge_fingers import merge  # noqa: E402

CELL = "integrator1"
CYCLES = 40
READ_BEFORE_EDGE = 3e-9


def fail(message):
    print(f"merge_check: {message}", file=sys.stderr)
    sys.exit(1)


def replace_cell(netlist):
    """Return the netlist with the cell's subcircuit body replaced."""
    pattern = re.compile(rf"(?ims)^\.subckt {CELL}\b.*?^\.ends\b[^\n]*$")
    found = pattern.findall(netlist)
    if len(found) != 1:
        fail(f"the netlist holds {len(found)} subcircuits {CELL}, not one")
    merged, devices, dropped = merge(found[0].splitlines(keepends=True))
    print(f"merge_check: {devices} devices after merging, {dropped} shorted dummies dropped", flush=True)
    return netlist.replace(found[0], "\n".join(merged))


def run(directories):
    """Run each deck as its own single-threaded ngspice, side by side."""
    processes = {}
    for name, directory in directories.items():
        log = open(directory / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "check.spice"], cwd=directory,
                                   stdout=log, stderr=subprocess.STDOUT)
        processes[process.pid] = (name, process, log)
        print(f"merge_check: started the {name} netlist", flush=True)
    cpu = {}
    while processes:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in processes:
            continue
        name, process, log = processes.pop(pid)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            fail(f"ngspice on the {name} netlist exited with {os.waitstatus_to_exitcode(status)}")
        text = (directories[name] / "run.log").read_text(errors="replace")
        if re.search(r"(?i)\berror\b|too small|aborted", text):
            fail(f"ngspice on the {name} netlist reports an error (see {directories[name] / 'run.log'})")
        cpu[name] = usage.ru_utime + usage.ru_stime
        print(f"merge_check: the {name} netlist took {cpu[name]:.1f} s CPU", flush=True)
    return cpu


def phase_ends(path, fclk):
    """Read the bit and v1 and v2 just before each clock edge."""
    if not path.is_file():
        fail(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 100:
        fail(f"{path} holds no table of time, bit, v1 and v2")
    edges = np.arange(1, 2 * CYCLES + 2) * 0.5 / fclk - READ_BEFORE_EDGE
    return {name: np.interp(edges, data[:, 0], data[:, column])
            for column, name in ((1, "bit"), (2, "v1"), (3, "v2"))}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ""))
    netlist_path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    header = os.environ.get("SIGNOFF_HEADER", "")
    fclk = float(os.environ.get("SIGNOFF_FCLK", "nan"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not work.is_dir() or not netlist_path.is_file() or not header or not np.isfinite(fclk * vdd):
        fail("run it as a signoff command bench (SIGNOFF_DIR, _NETLIST, _HEADER, _FCLK, _VDD)")

    # Write both netlists and a deck for each
    netlist = netlist_path.read_text()
    template = (ROOT / "benches" / "merge_check.spice").read_text()
    directories = {}
    for name, text in (("magic", netlist), ("merged", replace_cell(netlist))):
        directory = work / name
        directory.mkdir(exist_ok=True)
        (directory / "cells.spice").write_text(text)
        deck = template
        for key, value in (("HEADER", header), ("NETLIST", directory / "cells.spice"), ("ROOT", ROOT),
                           ("STOP", f"{(CYCLES + 1) / fclk:.6e}"), ("OUT", directory / "phases.txt")):
            deck = deck.replace(f"@{key}@", str(value))
        (directory / "check.spice").write_text(deck)
        directories[name] = directory

    # Run both and compare every phase end
    cpu = run(directories)
    magic = phase_ends(directories["magic"] / "phases.txt", fclk)
    merged = phase_ends(directories["merged"] / "phases.txt", fclk)
    bits_magic = magic["bit"][::2] > vdd / 2
    bits_merged = merged["bit"][::2] > vdd / 2
    print(f"bits_read = {bits_magic.size}")
    print(f"bits_differing = {int(np.sum(bits_magic != bits_merged))}")
    print(f"v1_difference_mv = {1e3 * np.max(np.abs(magic['v1'] - merged['v1'])):.4f}")
    print(f"v2_difference_mv = {1e3 * np.max(np.abs(magic['v2'] - merged['v2'])):.4f}")
    print(f"cpu_ratio = {cpu['merged'] / cpu['magic']:.3f}")


if __name__ == "__main__":
    main()

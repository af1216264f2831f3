#!/usr/bin/env python3
"""Model against transistors on the modulator run"""

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import simulate  # noqa: E402
from bench import BenchError, simulate_parameters  # noqa: E402
from measures import density_error  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SEED = 1


class AgreementError(Exception):
    pass


def spice_number(text):
    """Read a SPICE number such as 0.25p."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise AgreementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def deck_parameter(deck, name):
    """Read one .param value of the deck that signoff ran."""
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", deck)
    if len(found) != 1:
        raise AgreementError(f"the deck sets .param {name} {len(found)} times, not once")
    return spice_number(found[0])


def corner_header(deck):
    """Return the corner lines that signoff put ahead of the cells."""
    lines = deck.splitlines()
    try:
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise AgreementError("the deck has no '.include cells.spice' line") from None
    header = lines[1:end]
    if not any(line.lower().startswith(".temp") for line in header):
        raise AgreementError("the deck's corner lines hold no .temp")
    return "\n".join(header) + "\n"


def transistor_density(log):
    """Read the density that the deck printed."""
    found = re.findall(rf"(?m)^\s*density\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise AgreementError(f"the run log holds {len(found)} density lines, not one")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not (folder / "run.sp").is_file():
        print("agreement: error: SIGNOFF_DIR holds no run.sp", file=sys.stderr)
        return 1
    try:
        # Read the transistor run and its stimulus
        deck = (folder / "run.sp").read_text()
        density = transistor_density((folder / "run.log").read_text())
        dcap = deck_parameter(deck, "dcap")
        settle = int(deck_parameter(deck, "settle"))
        count = int(deck_parameter(deck, "count"))

        # Simulate the model's parameters at this corner
        work = folder / "model"
        work.mkdir(exist_ok=True)
        (work / "header.spice").write_text(corner_header(deck))
        print("agreement: simulating the model's parameters", flush=True)
        simulate_parameters(work / "header.spice", folder / "cells.spice", work)

        # Run the model on the same stimulus and count its ones
        # Icarus runs one short record in a fraction of a second, against
        # about 12 s of CPU for a Verilator build, and gives the same bits.
        simulate.build(work / "build", "icarus", ["record"])
        bits = simulate.run_record(work / "build", work / "parameters.txt", amplitude=0.0, frequency=0.0,
                                   offset=dcap, samples=count, settle=settle, seed=SEED, noise=True)
        if len(bits) != count:
            raise AgreementError(f"the model gave {len(bits)} bits, not {count}")
        density_model = sum(bits) / count
        error = density_error(density_model, density)
    except (AgreementError, BenchError, simulate.ModelError, ValueError, OSError) as failure:
        print(f"agreement: error: {failure}", file=sys.stderr)
        return 1
    print(f"density_model = {density_model:.6f}")
    print(f"density_error = {error:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

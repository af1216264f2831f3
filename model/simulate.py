#!/usr/bin/env python3
"""Build and run the real-number modulator model."""

import argparse
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measures import leak_per_cycle  # noqa: E402

MODEL = os.path.dirname(os.path.abspath(__file__))
BLOCKS = ["plusargs.sv", "integrator.sv", "sampler.sv", "comparator.sv", "modulator_model.sv"]
TOPS = {"record": ["modulator_run.sv"], "leak": ["leak_run.sv"]}
TOP_MODULES = {"record": "modulator_run", "leak": "leak_run"}

# Verilator runs a 65,536-sample record about 30 times faster than Icarus,
# and its build pays back within one record.
DEFAULT_SIMULATOR = "verilator"


class ModelError(RuntimeError):
    """A build or run of the model that failed."""


def log(message):
    print(f"simulate: {message}", flush=True)


def sources(top):
    return [os.path.join(MODEL, name) for name in BLOCKS + TOPS[top]]


def check_folder(folder):
    folder = os.path.abspath(folder)
    if folder == MODEL or folder.startswith(MODEL + os.sep):
        raise ModelError(f"build folder {folder} is inside the source tree")
    os.makedirs(folder, exist_ok=True)
    return folder


def call(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{what} failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result


def build(folder, simulator=DEFAULT_SIMULATOR, tops=tuple(TOPS)):
    """Compile the record harness and the leak run, or the tops given, into folder."""
    folder = check_folder(folder)
    if simulator not in ("verilator", "icarus"):
        raise ModelError(f"unknown simulator {simulator}")
    for top in tops:
        if top not in TOPS:
            raise ModelError(f"unknown top {top}")
        log(f"building {top} with {simulator} in {folder}")
        if simulator == "icarus":
            call(["iverilog", "-g2012", "-o", os.path.join(folder, f"{top}.vvp")] + sources(top),
                 f"iverilog of {top}")
        else:
            work = os.path.join(folder, f"{top}_obj")
            shutil.rmtree(work, ignore_errors=True)
            call(["verilator", "--binary", "-j", "2", "--top-module", TOP_MODULES[top],
                  "-Mdir", work, "-o", top] + sources(top), f"verilator of {top}")
        with open(os.path.join(folder, f"{top}.simulator"), "w") as handle:
            handle.write(simulator + "\n")
    return folder


def command(folder, top):
    """The command that runs a built top in folder."""
    marker = os.path.join(folder, f"{top}.simulator")
    if not os.path.exists(marker):
        raise ModelError(f"no {top} is built in {folder}")
    with open(marker) as handle:
        simulator = handle.read().strip()
    if simulator == "icarus":
        return ["vvp", "-n", os.path.join(folder, f"{top}.vvp")]
    return [os.path.join(folder, f"{top}_obj", top)]


def read_parameters(path):
    """Read a name=value file into an ordered list of pairs."""
    pairs = []
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            name, equals, value = text.partition("=")
            if not equals or not name or not value or " " in text:
                raise ModelError(f"{path}:{number}: not a name=value line: {text}")
            try:
                float(value)
            except ValueError:
                raise ModelError(f"{path}:{number}: {name} is not a number: {value}") from None
            pairs.append((name, value))
    if not pairs:
        raise ModelError(f"{path} holds no parameters")
    return pairs


def plusargs(pairs):
    return [f"+{name}={value}" for name, value in pairs]


def run_record(folder, parameters_file, amplitude, frequency, offset, samples, settle=32,
               seed=1, noise=True, test=False, tpol=False):
    """Run one record and return its bits as a list of 0 and 1."""
    folder = os.path.abspath(folder)
    bits_file = os.path.join(folder, f"bits_{os.getpid()}_{time.monotonic_ns()}.txt")
    stimulus = [f"+amplitude={amplitude!r}", f"+frequency={frequency!r}", f"+offset={offset!r}",
                f"+samples={int(samples)}", f"+settle={int(settle)}", f"+seed={int(seed)}",
                f"+noise={1 if noise else 0}", f"+test={1 if test else 0}",
                f"+tpol={1 if tpol else 0}", f"+bits={bits_file}"]
    try:
        result = call(command(folder, "record") + plusargs(read_parameters(parameters_file)) + stimulus,
                      "model record")
        if "FATAL" in result.stdout or "%Fatal" in result.stdout:
            raise ModelError(f"model record stopped:\n{result.stdout}")
        with open(bits_file) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ModelError(f"model record wrote no {bits_file}") from None
    finally:
        if os.path.exists(bits_file):
            os.remove(bits_file)
    if len(text) != samples or set(text) - {"0", "1"}:
        raise ModelError(f"model record holds {len(text)} bits, not {samples} characters 0 and 1")
    return [int(character) for character in text]


def read_leak(path):
    """Read leak_v0 and leak_cycles from a leak file."""
    values = dict(read_parameters(path))
    for name in ("leak_v0", "leak_cycles"):
        if name not in values:
            raise ModelError(f"{path} has no {name}")
    return float(values["leak_v0"]), int(float(values["leak_cycles"]))


def run_leak(folder, parameters_file, start, cycles, test=False):
    """Run the first integrator alone from start and return v1 after each held cycle."""
    arguments = [f"+leak_v0={start!r}", f"+leak_cycles={int(cycles)}", f"+test={1 if test else 0}"]
    result = call(command(os.path.abspath(folder), "leak") + plusargs(read_parameters(parameters_file))
                  + arguments, "model leak run")
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("leak_v_"):
            name, _, value = line.partition("=")
            values[int(name[len("leak_v_"):])] = float(value)
    if sorted(values) != list(range(1, int(cycles) + 1)):
        raise ModelError(f"model leak run printed {len(values)} of {cycles} cycles:\n{result.stdout}")
    return [values[k] for k in range(1, int(cycles) + 1)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    build_command = commands.add_parser("build", help="compile the model into a folder")
    build_command.add_argument("--folder", required=True)
    build_command.add_argument("--simulator", choices=["verilator", "icarus"], default=DEFAULT_SIMULATOR)
    build_command.add_argument("--tops", nargs="+", choices=list(TOPS), default=list(TOPS))

    record_command = commands.add_parser("record", help="run one record and write its bits")
    record_command.add_argument("--folder", required=True)
    record_command.add_argument("--parameters", required=True)
    record_command.add_argument("--amplitude", type=float, default=0.0, help="sine amplitude (F)")
    record_command.add_argument("--frequency", type=float, default=0.0, help="sine frequency (Hz)")
    record_command.add_argument("--offset", type=float, default=0.0, help="DC input (F)")
    record_command.add_argument("--samples", type=int, required=True)
    record_command.add_argument("--settle", type=int, default=32)
    record_command.add_argument("--seed", type=int, default=1)
    record_command.add_argument("--noise", type=int, choices=[0, 1], default=1)
    record_command.add_argument("--test", type=int, choices=[0, 1], default=0)
    record_command.add_argument("--tpol", type=int, choices=[0, 1], default=0)
    record_command.add_argument("--bits", help="file for the bits, one character 0 or 1 a bit")

    leak_command = commands.add_parser("leak", help="run the leak of the first integrator")
    leak_command.add_argument("--folder", required=True)
    leak_command.add_argument("--parameters", required=True)
    leak_command.add_argument("--leak", help="leak file with leak_v0 and leak_cycles")
    leak_command.add_argument("--start", type=float, help="v1 at the start (V)")
    leak_command.add_argument("--cycles", type=int)
    leak_command.add_argument("--test", type=int, choices=[0, 1], default=0)

    arguments = parser.parse_args()
    try:
        if arguments.command == "build":
            build(arguments.folder, arguments.simulator, arguments.tops)
        elif arguments.command == "record":
            started = time.process_time()
            before = os.times()
            bits = run_record(arguments.folder, arguments.parameters, arguments.amplitude,
                              arguments.frequency, arguments.offset, arguments.samples,
                              arguments.settle, arguments.seed, arguments.noise == 1,
                              arguments.test == 1, arguments.tpol == 1)
            after = os.times()
            child = (after.children_user + after.children_system
                     - before.children_user - before.children_system)
            log(f"{len(bits)} bits, ones density {sum(bits) / len(bits):.6f}, "
                f"model CPU {child:.2f} s, script CPU {time.process_time() - started:.2f} s")
            if arguments.bits:
                with open(arguments.bits, "w") as handle:
                    handle.write("".join(str(bit) for bit in bits))
        else:
            if arguments.leak:
                start, cycles = read_leak(arguments.leak)
            elif arguments.start is not None and arguments.cycles:
                start, cycles = arguments.start, arguments.cycles
            else:
                raise ModelError("give --leak FILE, or --start and --cycles")
            values = run_leak(arguments.folder, arguments.parameters, start, cycles,
                              arguments.test == 1)
            for k, value in enumerate(values, 1):
                print(f"leak_v_{k}={value:.12e}")
            log(f"predicted leak per cycle {leak_per_cycle(start, values):.6g}")
    except ModelError as error:
        print(f"simulate: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Model parameters from transistor simulations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent / "decks"
CORES = 2

# Clock phases of the fixtures: 5 ns edges, and the non-overlap gap and the
# delay of P1D and P2D after P1 and P2 that the clock generator gives at tt.
# The delayed phases follow on both edges, and the comparator latches
# between the rise of P1 and that of P1D.
EDGE = 5e-9
GAP = 18e-9
ADVANCE = 10e-9

# Capacitance run frequency, far under every switch and sensor RC pole
CAP_FREQUENCY = 10e3

# Staircase step of the differential output, and the coverage of each OTA
STAIR_STEP = 0.1
STAIR_LEAST = {1: 0.9, 2: 1.2}
STAIR_MOST = {1: 1.2, 2: 1.4}

# Leak run cycles: settling with the bottom plates still, preloading, held
LEAK_SETTLE = 2
LEAK_PRELOAD = 3
LEAK_HELD = 16

# Slew run cycles: settling, then full-scale charge with the bit held against it
SLEW_SETTLE = 2
SLEW_ACTIVE = 4
SLEW_DCAP = -0.5e-12

# Comparator ramp: cycles and differential span
RAMP_CYCLES = 40
RAMP_SPAN = 4e-3


class Failure(Exception):
    pass


def fail(reason):
    raise Failure(reason)


def corner_header(header, directory):
    """Copy the corner header without its solver options, keeping the seed.

    The sign-off configuration sets KLU, the trapezoidal rule and a loose
    reltol for its long transients. KLU breaks .noise and stalls the DC
    sweeps, so the decks here set their own tolerances.
    """
    lines = []
    for line in header.read_text().splitlines():
        if line.lower().startswith((".option", ".options")):
            seeds = [word for word in line.split()[1:] if word.lower().startswith("seed=")]
            line = f".option {' '.join(seeds)}" if seeds else ""
        lines.append(line)
    path = directory / "corner.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_header(path):
    """Return the .param values and the .temp of a corner header."""
    params = {}
    temp = None
    for line in Path(path).read_text().splitlines():
        words = line.strip()
        if words.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", words[6:]):
                try:
                    params[name.lower()] = float(value)
                except ValueError:
                    pass
        elif words.lower().startswith(".temp"):
            temp = float(words.split()[1])
    for name in ("vdd", "vrefp", "vrefn", "vcm", "fclk", "csen", "cpar", "rsen"):
        if name not in params:
            fail(f"the header {path} sets no .param {name}")
    if temp is None:
        fail(f"the header {path} sets no .temp")
    return params, temp


class Clock:
    """Phase timing of the fixtures' clock sources."""

    def __init__(self, fclk):
        self.period = 1 / fclk
        self.half = self.period / 2
        # Start half a phase early, so that the operating point is taken in
        # phase 1 with every top plate held at VCM
        self.origin = -self.half / 2

    def start(self, k):
        return self.origin + k * self.period

    def p2_on(self, k):
        return self.start(k) + self.half + GAP / 2

    def p2_off(self, k):
        return self.start(k) + self.period - GAP / 2 - ADVANCE

    def p1_on(self, k):
        return self.start(k) + GAP / 2

    def width_p2(self):
        return self.p2_off(0) - self.p2_on(0)

    def end_of_integration(self, k):
        """Time at which the integrating phase of cycle k is read."""
        return self.p2_off(k) - EDGE / 2 - 3e-9

    def transitions(self, active):
        """Edges of every phase for a list of cycles, each active (the bottom
        plates switch) or held (P1D off and P2D on, so the bottom plates stay
        still while P1 and P2 go on switching)."""
        edges = {name: [] for name in ("p1", "p2", "p1d", "p2d")}
        p2d_level = 0 if active[0] else 1
        for k, is_active in enumerate(active):
            t0 = self.start(k)
            edges["p1"] += [(self.p1_on(k), 1), (t0 + self.half - GAP / 2 - ADVANCE, 0)]
            edges["p2"] += [(self.p2_on(k), 1), (self.p2_off(k), 0)]
            if is_active:
                if p2d_level:
                    edges["p2d"].append((t0 - GAP / 2, 0))
                edges["p1d"] += [(t0 + GAP / 2 + ADVANCE, 1), (t0 + self.half - GAP / 2, 0)]
                edges["p2d"].append((t0 + self.half + GAP / 2 + ADVANCE, 1))
                following = active[k + 1] if k + 1 < len(active) else True
                if following:
                    edges["p2d"].append((t0 + self.period - GAP / 2, 0))
                    p2d_level = 0
                else:
                    p2d_level = 1
            elif not p2d_level:
                edges["p2d"].append((t0 + self.half + GAP / 2 + ADVANCE, 1))
                p2d_level = 1
        return edges, (0 if active[0] else 1)

    def write_sources(self, path, active):
        """Write PWL sources of the four phases and their complements through
        100 Ohm."""
        edges, p2d_start = self.transitions(active)
        initial = {"p1": 0, "p2": 0, "p1d": 0, "p2d": p2d_start}
        lines = ["* Clock phases from sources through 100 Ohm with 5 ns edges"]
        for name in ("p1", "p2", "p1d", "p2d"):
            start = level = initial[name]
            points = []
            for t, new in sorted(edges[name]):
                if t - EDGE / 2 <= 0:
                    start = level = new
                    continue
                points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
                level = new
            for suffix, invert in (("", False), ("b", True)):
                def value(x):
                    return f"{{{(1 - x) if invert else x}*vdd}}"
                pwl = [f"0 {value(start)}"] + [f"{t:.6e} {value(x)}" for t, x in points]
                lines.append(f"vphase_{name}{suffix} {name}{suffix}_source 0 pwl(")
                for i in range(0, len(pwl), 6):
                    lines.append("+ " + " ".join(pwl[i:i + 6]))
                lines.append("+ )")
                lines.append(f"rphase_{name}{suffix} {name}{suffix}_source {name}{suffix} 100")
        Path(path).write_text("\n".join(lines) + "\n")


def write_static_clocks(path):
    """Write phase sources held at DC levels that a deck alters by parameter."""
    lines = ["* Clock phases held at DC levels through 100 Ohm",
             ".param p1_on=0 p2_on=0 p1d_on=1 p2d_on=0"]
    for name in ("p1", "p2", "p1d", "p2d"):
        lines += [f"vphase_{name} {name}_source 0 {{{name}_on*vdd}}",
                  f"rphase_{name} {name}_source {name} 100",
                  f"vphase_{name}b {name}b_source 0 {{(1-{name}_on)*vdd}}",
                  f"rphase_{name}b {name}b_source {name}b 100"]
    Path(path).write_text("\n".join(lines) + "\n")


def render(template, target, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        fail(f"deck {template} keeps the placeholder {left[0]}")
    Path(target).write_text(text)
    return target


def check_log(name, log):
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        lower = line.lower()
        if re.search(r"\berror\b", lower) or "too small" in lower or "aborted" in lower:
            fail(f"{name}: ngspice reports '{line.strip()}' (see {log})")
    return text


def figures(name, text, wanted):
    """Return the printed scalars of a log, and fail on any that is missing."""
    found = {}
    for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[key.lower()] = float(value)
    for key in wanted:
        if key not in found or not np.isfinite(found[key]):
            fail(f"{name}: the measure {key} is missing")
    return found


def load_table(name, path, columns):
    if not Path(path).is_file():
        fail(f"{name}: ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{name}: {path} cannot be read ({error})")
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        fail(f"{name}: {path} holds no complete table of {columns} columns")
    return data


class Job:
    def __init__(self, name, render, needs=()):
        self.name = name
        self.render = render
        self.needs = needs


def run_jobs(jobs, directory):
    """Run the decks, two at a time, each as its own single-threaded ngspice,
    and return the CPU seconds of each."""
    pending = list(jobs)
    running = {}
    cpu = {}
    try:
        while pending or running:
            while len(running) < CORES:
                ready = [job for job in pending if all(need in cpu for need in job.needs)]
                if not ready:
                    break
                job = ready[0]
                pending.remove(job)
                deck = job.render()
                log = directory / f"{job.name}.log"
                handle = open(log, "w")
                process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=directory,
                                           stdout=handle, stderr=subprocess.STDOUT)
                running[process.pid] = (job, process, handle, log)
                print(f"parameters: started {job.name}", flush=True)
            if not running:
                fail("a deck waits for a run that never ends")
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            job, process, handle, log = running.pop(pid)
            handle.close()
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu[job.name] = usage.ru_utime + usage.ru_stime
            if process.returncode != 0:
                fail(f"{job.name}: ngspice exited with {process.returncode} (see {log})")
            check_log(job.name, log)
            print(f"parameters: finished {job.name} in {cpu[job.name]:.1f} s CPU", flush=True)
    finally:
        for job, process, handle, log in running.values():
            process.kill()
            process.wait()
            handle.close()
    return cpu


def staircase(stage, data):
    """Return the output levels and the large-signal 1/A at each level from a
    merged DC sweep of vid against vod, averaged over both output signs."""
    order = np.argsort(data[:, 0])
    vid, vod = data[order, 0], data[order, 1]
    vid, unique = np.unique(vid, return_index=True)
    vod = vod[unique]
    if np.any(np.diff(vod) <= 0):
        fail(f"ota{stage}: the DC sweep is not monotonic")
    if vod[0] >= 0 or vod[-1] <= 0:
        fail(f"ota{stage}: the DC sweep does not cross zero output")

    # Find the input at zero output and the small-signal gain there
    offset = float(np.interp(0.0, vod, vid))
    near = np.argsort(np.abs(vod))[:5]
    slope = np.polyfit(vod[near], vid[near], 1)[0]
    if not slope > 0:
        fail(f"ota{stage}: the gain at zero output cannot be read")

    # Step up while both output signs are reached
    reach = min(vod[-1], -vod[0])
    if reach < STAIR_LEAST[stage]:
        fail(f"ota{stage}: the sweep reaches only {reach:.3f} V of the {STAIR_LEAST[stage]} V differential needed")
    levels = [0.0]
    level = STAIR_STEP
    while level <= min(reach, STAIR_MOST[stage]) + 1e-9:
        levels.append(round(level, 6))
        level += STAIR_STEP
    inverse = [slope]
    for level in levels[1:]:
        above = np.interp(level, vod, vid)
        below = np.interp(-level, vod, vid)
        inverse.append((above - below) / (2 * level))
    return offset, levels, inverse


def crossover(stage, data):
    """Return the crossover frequency, phase margin and low-frequency beta of
    a loop table (frequency, magnitude, phase, beta)."""
    frequency, magnitude, phase, beta = data.T
    falling = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        fail(f"int{stage}: the loop gain never crosses 0 dB")
    i = falling[0]
    share = np.log(magnitude[i]) / (np.log(magnitude[i]) - np.log(magnitude[i + 1]))
    crossing = np.exp(np.log(frequency[i]) + share * (np.log(frequency[i + 1]) - np.log(frequency[i])))
    margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
    low = np.where(frequency >= 10e3 * 0.999)[0]
    if len(low) == 0 or not 0 < beta[low[0]] < 1:
        fail(f"int{stage}: the feedback factor cannot be read")
    return crossing, margin, beta[low[0]]


def noise_fit(stage, data):
    """Fit S(f) = K / f + W to the input-referred density from 1 Hz to
    1 MHz, weighting each point by its own level."""
    frequency, density = data.T
    band = (frequency >= 1) & (frequency <= 1e6)
    f = frequency[band]
    s = density[band] ** 2
    if len(f) < 10:
        fail(f"ota{stage}: the noise spectrum holds too few points")
    matrix = np.column_stack([1 / f, np.ones_like(f)]) / s[:, None]
    (flicker, white), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    if not (flicker > 0 and white > 0):
        fail(f"ota{stage}: the noise fit gives no positive flicker and white parts")
    return white, flicker


def slew_rate(stage, data, clock, cycles):
    """Return the largest slope of the differential output, over 10 ns, in
    the direction of each integrating phase's step. The bottom plates move
    when P2D closes and push the output the other way through the
    capacitors first, so the slope is read from 15 ns after P2D closes."""
    time_axis, output = data[:, 0], data[:, stage]
    grid = np.arange(0, time_axis[-1], 1e-9)
    resampled = np.interp(grid, time_axis, output)
    slope = (resampled[10:] - resampled[:-10]) / 10e-9
    centre = grid[:-10] + 5e-9
    largest = 0.0
    for k in cycles:
        window = (centre >= clock.p2_on(k) + ADVANCE + 15e-9) & (centre <= clock.p2_off(k))
        if not window.any():
            fail(f"int{stage}: the slew run holds no integrating phase {k}")
        step = np.interp(clock.end_of_integration(k), time_axis, output) - \
            np.interp(clock.p2_on(k), time_axis, output)
        largest = max(largest, float((slope[window] * np.sign(step)).max()))
    if not largest > 0:
        fail(f"int{stage}: the slew rate cannot be read")
    return largest


def sample(name, data, column, times):
    time_axis = data[:, 0]
    if times[-1] > time_axis[-1]:
        fail(f"{name}: the run ends before its last sample")
    return np.interp(times, time_axis, data[:, column])


def main():
    parser = argparse.ArgumentParser(description="Model parameters from transistor simulations")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    started = time.process_time()
    directory = Path(arguments.out).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path} is missing")
    params, temp = read_header(header)
    netlist_text = netlist.read_text().lower()
    for cell in ("bias", "sampler1", "integrator1", "integrator2", "comparator"):
        if f".subckt {cell} " not in netlist_text:
            fail(f"the netlist {netlist} holds no subcircuit {cell}")
    clock = Clock(params["fclk"])
    common = {"HEADER": corner_header(header, directory), "NETLIST": netlist, "DIR": directory}

    # Refuse to run without signoff's start-up file
    # The figures were taken with its HSPICE compatibility and without model
    # checks; a .spiceinit in the run folder would shadow it.
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    if not userinit or not (Path(userinit) / ".spiceinit").is_file():
        fail("SPICE_USERINIT_DIR holds no .spiceinit; run this script from a signoff bench")
    if (directory / ".spiceinit").exists():
        fail(f"{directory / '.spiceinit'} would shadow signoff's start-up file")

    # Copy the shared fixtures and write the clock sources
    for name in ("board.spice", "ota.spice"):
        (directory / name).write_text((DECKS / name).read_text())
    write_static_clocks(directory / "clocks.spice")
    leak_active = [False] * LEAK_SETTLE + [True] * LEAK_PRELOAD + [False] * LEAK_HELD
    clock.write_sources(directory / "clocks_leak.spice", leak_active)
    slew_active = [False] * SLEW_SETTLE + [True] * SLEW_ACTIVE
    clock.write_sources(directory / "clocks_slew.spice", slew_active)
    clock.write_sources(directory / "clocks_ramp.spice", [True] * RAMP_CYCLES)

    results = {}

    def transient(name, clocks, cycles, dcap, bit, reltol, maxstep):
        values = dict(common, CLOCKS=clocks, DCAP=dcap, BIT=bit, RELTOL=reltol,
                      STEP="1n", STOP=f"{clock.start(cycles):.6e}", MAXSTEP=maxstep,
                      OUT=f"{name}.txt")

        def deck():
            if "lg1" not in results:
                text = (directory / "loop.log").read_text(errors="replace")
                levels = figures("loop", text, ["lg1_level", "lg2_level"])
                results["lg1"] = levels["lg1_level"]
                results["lg2"] = levels["lg2_level"]
            values.update(LG1=results["lg1"], LG2=results["lg2"])
            return render("transient.spice", directory / f"{name}.spice", values)
        return deck

    def noise_deck():
        return render("noise.spice", directory / "noise.spice",
                      dict(common, OFFSET1=results["offset1"], OFFSET2=results["offset2"]))

    def dc_deck():
        return render("dc.spice", directory / "dc.spice", common)

    leak_cycles = len(leak_active)
    slew_cycles = len(slew_active)
    jobs = [
        Job("loop", lambda: render("loop.spice", directory / "loop.spice", common)),
        Job("dc", dc_deck),
        Job("leak_high", transient("leak_high", "clocks_leak.spice", leak_cycles, 0, 1, "1e-4", "10n"),
            needs=("loop",)),
        Job("leak_low", transient("leak_low", "clocks_leak.spice", leak_cycles, 0, 0, "1e-4", "10n"),
            needs=("loop",)),
        Job("slew", transient("slew", "clocks_slew.spice", slew_cycles, SLEW_DCAP, 1, "1e-3", "2n"),
            needs=("loop",)),
        Job("capacitance", lambda: render("capacitance.spice", directory / "capacitance.spice",
                                          dict(common, FREQ=CAP_FREQUENCY))),
        Job("noise", noise_deck, needs=("dc",)),
        Job("comparator", lambda: render("comparator.spice", directory / "comparator.spice",
                                         dict(common, CLOCKS="clocks_ramp.spice", SPAN=RAMP_SPAN,
                                              STOP=f"{clock.start(RAMP_CYCLES):.6e}"))),
    ]

    # Read the staircases as soon as the DC run ends, for the noise deck
    noise_job = next(job for job in jobs if job.name == "noise")
    original_render = noise_job.render

    def noise_after_dc():
        for stage in (1, 2):
            fine = load_table(f"ota{stage}", directory / f"dc{stage}_fine.txt", 2)
            wide = load_table(f"ota{stage}", directory / f"dc{stage}_wide.txt", 2)
            outside = (wide[:, 0] < fine[:, 0].min()) | (wide[:, 0] > fine[:, 0].max())
            offset, levels, inverse = staircase(stage, np.vstack([fine, wide[outside]]))
            results[f"offset{stage}"] = f"{offset:.9e}"
            results[f"stair{stage}"] = (levels, inverse)
        return original_render()
    noise_job.render = noise_after_dc

    cpu = run_jobs(jobs, directory)
    out = {}

    # Corner levels
    for name in ("vrefp", "vrefn", "vcm", "fclk", "csen", "cpar"):
        out[name] = params[name]
    out["temp_c"] = temp

    # Capacitances
    text = (directory / "capacitance.log").read_text(errors="replace")
    names = ["normal_xp", "normal_xn", "cfb1_p", "cfb1_n", "cx2_p", "cx2_n", "cs2_p", "cs2_n",
             "cfb2_p", "input1_p", "input1_n", "input2_p", "input2_n", "test0_xp", "test0_xn",
             "test1_xp", "test1_xn", "cint1_p", "cint1_n", "output1_p", "output1_n", "cint2_p",
             "cint2_n", "output2_p", "output2_n", "gm1", "gm2"]
    c = figures("capacitance", text, names)
    out["cint1"] = (c["cint1_p"] + c["cint1_n"]) / 2
    out["cfb1"] = (c["cfb1_p"] + c["cfb1_n"]) / 2
    out["cx1"] = (c["normal_xp"] + c["normal_xn"]) / 2
    out["cx1_test"] = (c["test0_xp"] + c["test0_xn"] + c["test1_xp"] + c["test1_xn"]) / 4
    out["test_dcap"] = ((c["test0_xp"] - c["test0_xn"]) - (c["test1_xp"] - c["test1_xn"])) / 4
    out["cg1"] = (c["input1_p"] + c["input1_n"]) / 2 - out["cint1"]
    out["cl1"] = (c["output1_p"] + c["output1_n"]) / 2 - out["cint1"]
    out["cs2"] = (c["cs2_p"] + c["cs2_n"]) / 2
    out["cint2"] = (c["cint2_p"] + c["cint2_n"]) / 2
    out["cfb2"] = c["cfb2_p"]
    out["cx2"] = (c["cx2_p"] + c["cx2_n"]) / 2
    out["cg2"] = (c["input2_p"] + c["input2_n"]) / 2 - out["cint2"]
    out["cl2"] = (c["output2_p"] + c["output2_n"]) / 2 - out["cint2"]
    for name in ("cint1", "cfb1", "cx1", "cx1_test", "test_dcap", "cg1", "cl1", "cs2", "cint2",
                 "cfb2", "cx2", "cg2", "cl2"):
        if not out[name] > 0:
            fail(f"capacitance: {name} is {out[name]:.4g} F, not a positive capacitance")

    # Gain staircases
    for stage in (1, 2):
        levels, inverse = results[f"stair{stage}"]
        out[f"ota{stage}_points"] = len(levels)
        for i, (level, value) in enumerate(zip(levels, inverse)):
            out[f"ota{stage}_vout_{i}"] = level
            out[f"ota{stage}_inv_gain_{i}"] = value

    # Loops and transconductance
    for stage in (1, 2):
        data = load_table(f"int{stage}", directory / f"loop{stage}.txt", 4)
        crossing, margin, beta = crossover(stage, data)
        out[f"int{stage}_tau"] = 1 / (2 * np.pi * crossing)
        out[f"int{stage}_beta"] = beta
        gm = c[f"gm{stage}"]
        if not gm > 0:
            fail(f"int{stage}: the transconductance is {gm:.4g} S")
        out[f"int{stage}_gm"] = gm
        print(f"parameters: int{stage} crossover {crossing / 1e6:.3f} MHz, phase margin {margin:.1f} deg")

    # Slew rates with the largest charge step
    data = load_table("slew", directory / "slew.txt", 3)
    active = range(SLEW_SETTLE, SLEW_SETTLE + SLEW_ACTIVE)
    out["int1_sr"] = slew_rate(1, data, clock, [SLEW_SETTLE])
    out["int2_sr"] = slew_rate(2, data, clock, active)
    ends = sample("slew", data, 1, [clock.end_of_integration(k) for k in range(SLEW_SETTLE - 1, slew_cycles)])
    steps = ", ".join(f"{step / 2 * 1e3:.1f}" for step in np.diff(ends))
    print(f"parameters: slew run steps of v1 a side {steps} mV")

    # Noise
    for stage in (1, 2):
        data = load_table(f"ota{stage}", directory / f"noise{stage}.txt", 2)
        white, flicker = noise_fit(stage, data)
        out[f"ota{stage}_noise_white"] = white
        out[f"ota{stage}_noise_flicker"] = flicker

    # Comparator offset: the threshold that the decisions over the ramp
    # contradict least, at the middle of every such threshold
    data = load_table("comparator", directory / "comparator.txt", 3)
    strobes = [clock.p1_on(k) for k in range(1, RAMP_CYCLES)]
    reads = [clock.p2_on(k) for k in range(1, RAMP_CYCLES)]
    inputs = sample("comparator", data, 1, strobes)
    decisions = sample("comparator", data, 2, reads) > params["vdd"] / 2
    if decisions.all() or not decisions.any():
        fail("comparator: the decision never changes over the ramp")
    if decisions[-1] < decisions[0]:
        decisions = ~decisions
    contradictions = np.array([np.sum(decisions[:k]) + np.sum(~decisions[k:])
                               for k in range(1, len(decisions))])
    best = np.where(contradictions == contradictions.min())[0] + 1
    if contradictions.min() > 3 or best[-1] - best[0] > 10:
        fail(f"comparator: {contradictions.min()} decisions contradict any single threshold")
    k = int(np.median(best))
    out["comp_offset"] = float((inputs[k - 1] + inputs[k]) / 2)
    print(f"parameters: comparator decisions against the threshold {contradictions.min()}")

    # Phase width
    out["t_phase2"] = clock.width_p2()

    # Leak: half the difference of the two preloads at the end of each phase 2
    preload_end = LEAK_SETTLE + LEAK_PRELOAD - 1
    times = [clock.end_of_integration(k) for k in range(preload_end, leak_cycles)]
    high = sample("leak_high", load_table("leak_high", directory / "leak_high.txt", 3), 1, times)
    low = sample("leak_low", load_table("leak_low", directory / "leak_low.txt", 3), 1, times)
    half = (high - low) / 2
    if not abs(half[0]) > 0.05:
        fail(f"leak: the preload reaches only {half[0] * 1e3:.1f} mV differential")
    leak = [f"leak_v0={half[0]:.9e}", f"leak_cycles={LEAK_HELD}"]
    leak += [f"leak_v_{k}={half[k]:.9e}" for k in range(1, LEAK_HELD + 1)]
    per_cycle = 1 - (half[-1] / half[0]) ** (1 / LEAK_HELD)

    # Write both files
    for name, value in out.items():
        if not np.isfinite(value):
            fail(f"{name} is not a number")
    lines = [f"{name}={value:d}" if isinstance(value, int) else f"{name}={value:.9e}"
             for name, value in out.items()]
    (directory / "parameters.txt").write_text("\n".join(lines) + "\n")
    (directory / "leak.txt").write_text("\n".join(leak) + "\n")

    total = sum(cpu.values()) + time.process_time() - started
    table = ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
    (directory / "cpu.txt").write_text(f"cpu_seconds={total:.2f}\n")
    print(f"parameters: leak {per_cycle * 100:.3f} % a cycle over {LEAK_HELD} held cycles")
    print(f"parameters: CPU seconds {total:.1f} ({table})")
    print(f"parameters: wrote {directory / 'parameters.txt'} and {directory / 'leak.txt'}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(f"parameters: {failure}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Model measures"""

import math


def density_error(model, transistor):
    """Return the absolute difference of two ones-densities."""
    for name, value in (("model", model), ("transistor", transistor)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0.0 <= value <= 1.0:
            raise ValueError(f"the {name} density {value!r} is not a number from 0 to 1")
    return abs(model - transistor)


def leak_per_cycle(v0, values):
    """Return the fractional decay a cycle of a run that starts at v0."""
    if not values:
        raise ValueError("the run holds no cycle")
    ratio = values[-1] / v0 if v0 else math.nan
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"the run goes from {v0} to {values[-1]}, so it has no decay a cycle")
    return 1.0 - ratio ** (1.0 / len(values))


def recovery(bits, step_cycle, window, reference_from):
    """Return the overload's density, the reference density and the cycles to recover after a step.

    The reference is the density of bits reference_from to the last. The recovery is the first cycle
    after the step from which every window of the record lies within 1.5 counts of the reference,
    as benches/measure/recovery.spice reads it on the transistors.
    """
    if not (0 < step_cycle and step_cycle + window <= reference_from <= len(bits) - window):
        raise ValueError(f"{len(bits)} bits cannot hold a step at {step_cycle}, windows of {window} "
                         f"and a reference from {reference_from}")
    if set(bits) - {0, 1}:
        raise ValueError("the bits are not all 0 or 1")
    reference = sum(bits[reference_from:]) / (len(bits) - reference_from)
    recovered = step_cycle
    for start in range(len(bits) - window, step_cycle - 1, -1):
        if abs(sum(bits[start:start + window]) / window - reference) > 1.5 / window + 1e-9:
            recovered = start + 1
            break
    if recovered + window > reference_from:
        raise ValueError("the density has not recovered before the reference cycles")
    return sum(bits[1:step_cycle]) / (step_cycle - 1), reference, recovered - step_cycle

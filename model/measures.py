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

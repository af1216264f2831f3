#!/usr/bin/env python3
"""In-band noise estimate"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def noise_estimate(parameters, bins, samples):
    """Estimate the input-referred noise (F rms) of each source in the given bins."""
    p = parameters
    kelvin = p["temp_c"] + 273.15
    span = p["vrefp"] - p["vrefn"]
    bins = np.asarray(bins)

    # Sampled noise a cycle, as differential charge: kT/C in both phases on
    # each side, and the OTA's white noise over the loop's noise bandwidth
    ktc = 4 * BOLTZMANN * kelvin * p["cx1"]
    thermal = p["cx1"] ** 2 * p["ota1_noise_white"] / (4 * p["int1_tau"])

    # Spread white noise evenly over the samples/2 bins, and integrate the
    # flicker noise K/f across the width of every counted bin
    white_share = len(bins) / (samples / 2)
    flicker = p["cx1"] ** 2 * p["ota1_noise_flicker"] * float(np.sum(np.log((bins + 0.5) / (bins - 0.5))))

    # Refer the charge to the sensor: a difference dC gives 2 dC span
    refer = 1.0 / (2 * span) ** 2
    powers = {"ktc": ktc * white_share * refer, "ota_thermal": thermal * white_share * refer,
              "ota_flicker": flicker * refer}
    powers["inband_noise"] = sum(powers.values())
    return {name: math.sqrt(power) for name, power in powers.items()}

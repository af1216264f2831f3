# Parameter transients started with both OTAs cut off

## Failure
The first leak run of model/parameters.py (tt, extracted first integrator)
preloaded v1 by 4.8, 90 and 146 mV in its three preload cycles instead of
about 105 mV each, and v1 went on growing in the held cycles, so the leak per
cycle read -0.12 %. The slew run showed the same uneven steps.

## Cause
The transient starts from an operating point in phase 1, where each load-gate
node (CMFB joined to LG) is held by nothing but the junction leakage of its
open switches. ngspice put it near 0.9 V, which cut off both PMOS loads, so
both outputs started near 0 V and the switched-capacitor common-mode feedback
needed about 15 cycles to bring them back.

## Fix
The loop run prints the load-gate levels of its integrating-phase operating
point, and each transient starts from them with .ic. The preload steps are now
87 mV a side at tt, the slew steps stay within 2 %, and the leak per cycle
reads 0.324 %, against 0.328 % from CX1 / (A CINT1) with the measured values.

# Power-up count read a steady swing at one crossing

## Failure
The powerup bench at the crossing of fast transistors with high resistors
and capacitors at 1.98 V and 85 C read 64 of its 64 cycles, against the
row's 48, although every common mode was within 2 mV of rest by cycle 25.

## Cause
The second OTA's summing nodes have no path to VCM, so their common mode
follows the charge that each cycle leaves on them, and that charge depends
on the bit pattern. From cycle 60 on, the test-mode pattern swung that
common mode to -20 mV and then +20 mV, and it stayed within 5 mV of rest only
after cycle 102 (a 160-cycle run). At ff_hot the second integrator's output
common mode swings by about 5 mV in the same way, so the count there reads
44 in the CI run of commit a71d84a and 20 in an earlier run on Magic's own
netlist of the first integrator without the route's DP to XP estimate. The
count cannot tell such a swing from a slow start.

## Fix
None yet. The crossing is listed in signoff/pending with its figures. A
measure that separates the start from the steady swing, or a common-mode
path for the second OTA's summing nodes, would close it. The row stays as it
is.

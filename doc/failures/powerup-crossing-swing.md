# Power-up count read a steady swing at one crossing

## Failure
The powerup bench at the crossing of fast transistors with high resistors
and capacitors at 1.98 V and 85 C read 64 of its 64 cycles, against the
row's 48, although every common mode was within 2 mV of rest by cycle 25.

## Cause
The second OTA's summing nodes are tied to VCM through CS2 alone, which is
reset to VCM in phase 1 and joined to them in phase 2 (about 3 MOhm), so
their common mode follows the charge that each cycle's bit moves as well.
Leakage cannot build up on them, but the bit pattern swings them. From cycle
60 on, the test-mode pattern swung that common mode to -20 mV and then
+20 mV, and it stayed within 5 mV of rest only after cycle 102 (a 160-cycle
run). At ff_hot the second integrator's output common mode swings by about
5 mV in the same way, so the count there reads 44 in the CI run of commit
a71d84a and 20 in an earlier run on Magic's own netlist of the first
integrator without the route's DP to XP estimate. The count, which took a
band of 5 mV about the mean of the last 16 cycles, could not tell such a
swing from a slow start.

## Fix
The powerup bench now runs 320 cycles and reads each common mode's steady
envelope (its lowest and highest reading over the last third), widened by
2 mV. The count is the last cycle outside the envelopes before the first 32
cycles wholly inside them (doc/failures/powerup-rare-states.md). The
crossing has not been rerun with it, and stays listed in signoff/pending.

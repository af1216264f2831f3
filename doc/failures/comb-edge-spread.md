# Test-mode decisions outside the comb's fine corners

## Failure
With the final comb at commit 1d3a3a0, test-mode sample 2 at tt read a
decision overlap of +14.85 mV against the row's 3 mV (`signoff sim
signoff/kaycapsigma.toml testmode --corner tt,ss_cold,ff_hot --samples 5
-j 4`, schematic with the extracted first integrator). The other 14 runs
read -1.53 to +0.72 mV. About 40 of the run's 544 decisions lie in a 15 mV
zone where the bit goes either way.

## Cause
P1's rise moves with the bit pattern in this sample: it crosses half supply
31.05 or about 32.4 ns after the start of the cycle (a 200-cycle copy with
P1 saved). The placement reads it once, in the third cycle, where it gave
32.32 ns, so the comb's 0.1 ns corners lie from 31.8 to 33.8 ns and the
cycles whose edge comes at 31.05 ns are decided with the 0.5 ns corners (a
step of 0.13 ns across the edge). Those steps decide a few millivolts
either way (doc/failures/comb-phase.md). In the same copy every decision
was taken at P1's rise, and 0.1 ns corners at P1DB's fall changed no bit.
The modulator runs move P1's rise by only 0.06 to 0.33 ns after their first
cycles.

The same copy read -0.80 mV at reltol=1e-4, so the comparator splits v2 at
one threshold.

## Fix
The comb's 0.1 ns corners now lie from 2 ns before to 3 ns after the edge
that the placement reads (commit 124c750), so both of the sample's edges
fall among them. The same copy with corners from 2 ns before to 1.5 ns
after read -4.59 mV, with every decision on one side of the threshold, in
130 s against 139 s. The 15 test-mode runs then read -1.69 to +0.70 mV,
sample 2 at tt -0.67 mV (doc/measurements.md, Test-mode runs with the
comb).

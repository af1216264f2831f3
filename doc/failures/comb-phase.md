# Wrong test-mode decisions with a comb corner on the strobe edge

## Failure
The first placed comb put a corner exactly on P1's crossing of half supply,
with corners 0.5 ns apart from 4 ns before to 4 ns after it, and the same on
P1DB's fall at 1 ns. The 15 test-mode runs at commit e237ae2 (`signoff sim
signoff/kaycapsigma.toml testmode --corner tt,ss_cold,ff_hot --samples 5
-j 4`, schematic with the extracted first integrator) read decision overlaps
of +9.38, +3.91, +7.83 and +10.17 mV at tt samples 2 to 5, against -2.06 to
+1.81 mV at ss_cold and ff_hot. A 200-cycle copy of tt sample 2 decided 7
cycles against v2 at -3.8 to -6.1 mV, beyond its threshold near -3 mV, and
read +5.28 mV.

## Cause
The steps, not the comparator. The same copy read -0.67 mV at reltol=1e-4,
and -4.59 mV with the fixed comb of commit 8298e59, with no such decision.
After each breakpoint ngspice starts with a short step and lets it grow
until the next corner, so the longest step of each interval lies just
before the next corner. With a corner on the edge, that step lies where the
StrongARM starts to evaluate (0.128 ns across P1's crossing, against
0.069 ns with the fixed comb, whose corners fall anywhere against the edge).

The first short run also read the edges only within one of its steps. At
ff_hot one step of 1.5 ns spanned P1's rise, and every sample read
24.363 ns.

## Fix
Each edge now lies midway between two corners (0.25 ns from the nearest at
P1's rise, 0.5 ns at P1DB's fall). The same copy then read -4.57 mV, with
every bit equal to the fixed comb's over 199 cycles. Corners 0.25 ns apart
with one on the edge also read -4.65 mV, at 1.09 times the CPU. The
placement now reads the edges twice, the second time with the comb on them,
which puts P1's rise at 25.005 ns at ff_hot.

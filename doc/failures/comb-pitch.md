# Wrong decisions with a 1 ns time-step comb

## Failure
The loop benches were first given a comb of breakpoints 1 ns apart from 20
to 78 ns after each rise of CLK, at reltol=1e-3 with the trapezoidal rule.
In the 288-cycle modulator run at tt and +0.25 pF, 6 of the 256 counted
decisions went against the sign of v2 at P1's rise. Two of them were far
from zero: the bit stayed high with v2 at -13.1 mV in cycle 125, and low with
v2 at +14.1 mV in cycle 250. At reltol=1e-4 the same run decided every cycle
right except one with v2 at 0.05 mV.

## Cause
The comb forces a breakpoint every nanosecond, but the step that ngspice
takes after a breakpoint grows again before the next one. P1 rose from 0 to
1.48 V in two steps of 0.28 and 0.21 ns in cycle 125, and the StrongARM's
regeneration and the SR latch fell inside them, so the latch kept the old
bit. The comparator's offset does not explain it, because the modulator bench
is simulated without mismatch.

A step control that follows the strobe was also tried. A behavioural
source of tanh((v(p1) - 0.5) / 0.1) drove 1 pF through 100 Ohm on a node of
its own, and the same on P1DB about 0.9 V, so that the capacitor's
truncation error would shorten the steps at each edge. In the loop it changed
nothing (35 wrong decisions as without it, steps of 3.8 ns across P1's rise).
Most likely a step that spans the whole edge sees the source settled at
both of its ends, so nothing rejects it.

## Fix
The comb was then given breakpoints 0.5 ns apart over the window of P1's
rise (22 to 48 ns) and 1 ns apart over the rest of the window of P1DB's fall
(48 to 74 ns). The step across P1's rise is then 0.107 ns, and the same run
decided every cycle with v2 beyond 3.4 mV right.

The comb is now placed on each run's own clock edges, 0.5 ns apart for 4 ns
on either side of P1's rise and 1 ns apart for 4 ns on either side of P1DB's
fall, because mismatch and the step pattern move the edges by up to 1.8 ns.
Each loop run prints the highest held v2 that it decided as a zero less the
lowest that it decided as a one. This failure reads +11.1 mV there (the
known-answer case decisions_kept_bit), against a bound of 3 mV on every
loop run.

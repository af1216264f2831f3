# Wrong decisions that follow where the comb's corners fall

## Failure
The first placed comb put its corners 0.5 ns apart from 4 ns before to 4 ns
after P1's crossing of half supply, with one corner on the crossing. The 15
test-mode runs at commit e237ae2 (`signoff sim signoff/kaycapsigma.toml
testmode --corner tt,ss_cold,ff_hot --samples 5 -j 4`, schematic with the
extracted first integrator) read decision overlaps of +9.38, +3.91, +7.83
and +10.17 mV at tt samples 2 to 5, against -2.06 to +1.81 mV at ss_cold and
ff_hot. A 200-cycle copy of tt sample 2 decided 6 counted cycles against v2
at -3.8 to -6.1 mV, beyond its threshold near -3 mV, and read +5.28 mV.

The same corners moved to put the crossing midway between two fixed that
copy (-4.57 mV, every bit equal to the fixed comb's), but the clean runs
then read +5.19 mV (modulator at ff_hot) and +11.37 mV (fullscale at tt,
`signoff sim signoff/kaycapsigma.toml modulator --corner tt,ss_cold,ff_hot
-j 3` and `fullscale --corner tt`).

## Cause
The steps, not the comparator. The 200-cycle copy read -0.67 mV at
reltol=1e-4, and a 100-cycle copy of the fullscale run read -12.86 mV there.
After each breakpoint ngspice starts with a short step and lets it grow
until the next corner, so with corners 0.5 ns apart the step that spans the
StrongARM's evaluation is 0.07 to 0.13 ns long, and its length follows where
the corners fall against the edge. At reltol=1e-3 such a step decides v2 of
a few millivolts either way. The fixed comb of commit 8298e59, whose corners
fall anywhere against the edge, did the same: it decided cycle 93 of the
fullscale copy against -1.10 mV, and the reviewers read +2.4 mV on a
modulator run at tt.

The first short run also read the edges only within one of its steps. At
ff_hot one step of 1.5 ns spanned P1's rise, and every sample read
24.363 ns.

## Fix
The corners now lie 0.1 ns apart from 0.5 ns before to 1.5 ns after P1's
rise and 0.5 ns apart on to about 4 ns either side. The fullscale copy then
read -6.41 mV with no counted decision against v2, at 1.14 times the CPU of
the 0.5 ns comb and 0.74 times that of the fixed comb. The placement now
reads the edges twice, the second time with the comb on them, which puts
P1's rise at 25.005 ns at ff_hot.

The 0.1 ns corners were later laid from 2 ns before to 3 ns after the edge
(doc/failures/comb-edge-spread.md).

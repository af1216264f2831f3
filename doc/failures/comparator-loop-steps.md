# Comparator decisions skipped by long time steps in the loop

## Failure
In the whole modulator at tt and -0.5 pF (bench fullscale, first integrator
extracted, every other cell schematic), the bit did not follow the sign of
v2. A 64-cycle copy of the deck at the project's options (reltol=1e-3,
trapezoidal rule, KLU) held v2 between -0.74 and -0.13 V at the strobe after
start-up, yet 8 of its 63 decisions were ones, at v2 as low as -0.309 V. In 4
cycles the bit changed twice within the first few nanoseconds of phase 1. The
comparator bench, which sets reltol=1e-5 and a 0.5 ns largest step, decides
every input right.

## Cause
The time step at reltol=1e-3 is far longer than the decision. The step that
spans the rise of P1 was 3.6 ns (median of 63 cycles, 4.8 ns at most), while
the same deck solved at reltol=1e-5 shows the StrongARM resolving within 0.2
to 0.5 ns of P1's rise, with steps of 9 to 20 ps there. The rise of P1, the
regeneration of the StrongARM and the setting of the SR latch thus fall inside
one or two steps. The trapezoidal rule then rings on these nodes (P1 read
1.65, 1.86, 1.75 and 1.83 V on successive points), and the latch lands on
either side. At cycle 23 (v2 = -0.309 V), RESETB had fallen correctly at the
first point after the edge, and at the next point, 2.5 ns later, SETB and
RESETB had exchanged their levels and the bit followed SETB.
With Gear integration at the same tolerance, the steps across the edge were
shorter (0.7 ns median, 2.1 ns at most), but Q and QB exchanged their levels
within one 1.4 ns step as P1DB fell, which nothing in the circuit drives.
The late bit changes of the failure note "Bit changed at the end of phase 1"
were of the same kind.

The circuit is not the cause. In the run at reltol=1e-5, v2 moved by less than
6 mV at the strobe, VDD by less than 1 mV and VCM by 0.05 mV, P1DB fell 17 ns
after P1 rose, and every decision followed the sign of v2, with the same
common mode (0.91 V) and the same loads on BIT and BITB.

The shortest run that shows it is the comparator alone with the clock
generator, the clock and bit loads, and a 35 kOhm and 0.79 pF source a side,
taking 16 decisions between -0.6 and +0.3 V at a common mode of 0.884 V at the
loop's numerics. It read +0.2 V as a zero and -0.05 V as a one in 4 s. Gear
integration, reltol=1e-4, reltol=1e-5 or a 0.5 ns largest step each decided
all 16 right. Gear integration still failed in the loop, so this run can
reject a setting but not clear one.

Each 64-cycle run below is the copy of the fullscale deck with only its
options changed. A decision is counted wrong when the bit in the middle of
phase 1 differs from the sign of v2 5 ns before P1 rises and v2 is more than 1
mV from zero. The time is the analysis time that ngspice reported for the
deck, which runs its transient twice, with two runs side by side.

| options | wrong | double changes | step across P1's rise, median and largest | time |
|---|---|---|---|---|
| reltol=1e-3, trapezoidal, KLU | 8 | 4 | 3.6 ns, 4.8 ns | 63 s |
| reltol=1e-3, Gear, KLU | 4 | 0 | 0.71 ns, 2.1 ns | 106 s |
| reltol=1e-3, trapezoidal, KLU, chgtol=1e-16 | 5 | 1 | 3.4 ns, 4.3 ns | 110 s |
| reltol=1e-3, trapezoidal, KLU, trtol=1 | 3 | 0 | 39 ps, 1.1 ns | 150 s |
| reltol=3e-4, trapezoidal, KLU | 4 | 0 | 0.68 ns, 2.2 ns | 118 s |
| reltol=1e-4, trapezoidal, KLU | 0 | 0 | 33 ps, 36 ps | 157 s |
| reltol=1e-4, Gear, KLU | 0 | 0 | 21 ps, 27 ps | 205 s |
| reltol=1e-5, trapezoidal, KLU | 0 | 0 | 9 ps, 20 ps | 267 s |
| reltol=1e-5, trapezoidal, sparse solver | 0 | 0 | 9 ps, 20 ps | 329 s |

At reltol=1e-3 the loop still found a plausible density, because it shapes
any threshold. The threshold moved with the numerics, so v2 swung far wider
than it does (-0.74 to -0.13 V against -0.34 to +0.09 V at reltol=1e-5, after
the first 16 cycles), and the deck's own measures over its 48 counted cycles
moved as follows.

| measure | reltol=1e-3 | reltol=1e-4 |
|---|---|---|
| density | 0.1460 | 0.1668 |
| settled v1, a side | 0.191 V | 0.142 V |
| settled v2, a side | 0.367 V | 0.104 V |

## Fix
The circuit was not changed. The loop benches must run at reltol=1e-4 or
tighter with the trapezoidal rule and KLU, at 2.5 times the analysis time
of reltol=1e-3. KLU plays no part, and neither Gear integration, a smaller
charge tolerance, trtol=1 nor reltol=3e-4 removes the wrong decisions.

The loop benches later returned to reltol=1e-3 with a comb of breakpoints
over the strobe windows, which decided every decision beyond 3.4 mV of v2
right at 0.72 of reltol=1e-4's time (doc/failures/comb-pitch.md).

# Bit changed at the end of phase 1

## Failure
With 5 mismatch samples a corner, test_high and test_low missed their windows
in some samples: 0.7776 and 0.1836 at tt sample 5 (schematic,
`signoff sim signoff/kaycapsigma.toml testmode --samples 5`, Gear integration,
reltol=1e-3, 20 ns largest step). Trapezoidal integration had given 0.8086 in
another sample. The densities of the samples that passed were spread from
0.738 to 0.762.

## Cause
Read from the waveforms of tt sample 5 (first polarity, 288 cycles): the bit
changed a second time in 39 of the 288 cycles, each time within 2 ns before P1
fell through half supply, so the DAC charge of phase 1 and phase 2 came from
two different bits. In the two cases read step by step, the StrongARM outputs SETB and RESETB
exchanged their levels within one time step of about 0.3 ns while P1 was still
at VDD, always towards the sign that v2 had by then (the second integrator
moves during phase 1, after the decision), and the SR latch followed.
Nothing in the circuit can drive that: the held outputs are at the rails and the
input pair cannot reach them, so the event is numerical. The jump changed with
the integration settings, which points the same way. Over the first 65 us,
which hold the first such change, reltol=1e-4, trtol=1 and trapezoidal
integration each gave none. A likely reason is that these nodes carry only 5
to 10 fF, so a full swing moves less charge than the charge tolerance of the
time-step control (chgtol = 10 fC), but chgtol=1e-16 still left jumps in one
of the two runs below, so this is not proven.

| first polarity of tt sample 5, 288 cycles | second changes | CPU time |
|---|---|---|
| earlier latch, Gear, 20 ns step | 39 | 263 s |
| earlier latch, chgtol=1e-15 | 5 | 334 s |
| earlier latch, chgtol=1e-16 | 0 | 460 s |
| latch enable only, Gear, 20 ns step | 1 | not timed |
| latch enable only, 10 ns step | 1 | 289 s |
| latch enable only, trapezoidal | 2 | 168 s |
| latch enable only, reltol=3e-4 | 0 | 396 s |
| latch enable only, trtol=1 | 0 | 443 s |
| latch enable only, chgtol=1e-15 | 0 | 355 s |
| latch enable only, chgtol=1e-16 | 3 | 492 s |
| latch enable and 20 fF ideal capacitors on Q and QB | 0 | 261 s |

Each count was read from the saved waveforms as a change of the bit more than
30 ns away from a rising edge of P1, after the first 10 us.

## Fix
The design now holds the bit by construction for the rest of the cycle. The
SR latch takes the StrongARM's decision only while its enable is low, that is
while P1 is high and P1D is still low, from P1's rise to P1DB's fall (12 ns at
ff_hot and 25 ns at ss_cold, measured at half supply on the test-mode deck).
After that Q follows QB alone, whatever SETB and RESETB do at the end of phase
1. Its two halves are OAI gates. A 20 fF MIM capacitor (3 x 3 um) on Q and on
QB stands for the ideal capacitors of the last trial, because the enable alone
still let the latch itself jump at the same instant. Eight MOSFETs and two
capacitors were added, and the comparator takes P1DB as CLKDB. The numerics
stay at Gear integration, reltol=1e-3 and a 20 ns largest step.

With the design as built, the 15 test-mode runs (5 mismatch samples at each
corner) gave 0.7421 to 0.7540 and 0.2499 to 0.2577, and the 288-cycle runs
were not searched for second changes again. The README has the figures of the
whole configuration.

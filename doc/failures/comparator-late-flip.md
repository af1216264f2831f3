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
changed a second time in 39 of the 288 cycles, each time 1 to 2 ns before P1
fell through half supply, so the DAC charge of phase 1 and phase 2 came from
two different bits. In each case the StrongARM outputs SETB and RESETB
exchanged their levels within one time step of about 0.3 ns while P1 was still
at VDD, always towards the sign that v2 had by then (the second integrator
moves during phase 1, after the decision), and the SR latch followed. Nothing
in the circuit can drive that: the held outputs are at the rails and the input
pair cannot reach them. The event was numerical. SETB, RESETB, Q and QB each
carry 5 to 10 fF, so a full swing moves less charge than the charge tolerance
of the time-step control (chgtol = 10 fC), and a step in which one of these
latches jumped to its other stable state was accepted. The same first
polarity gave no such change with reltol=1e-4, with trtol=1 or with
reltol=3e-4 (each at 1.5 to 1.7 times the CPU time), but still one with a
10 ns largest step and one to five with chgtol=1e-15.

## Fix
The design now holds the bit by construction for the rest of the cycle. The
SR latch takes the StrongARM's decision only while its enable is low, that is
while P1 is high and P1D is still low (the first 8 ns or more of phase 1); after
that Q follows QB alone, whatever SETB and RESETB do at the end of phase 1. Its
two halves are OAI gates, and a 20 fF MIM capacitor on Q and on QB gives a full
swing of the latch more charge than the time-step tolerance, so a jump of the
latch itself is no longer accepted. Eight MOSFETs and two capacitors were added;
the comparator takes P1DB as CLKDB.

With the same numerics, tt sample 5 gave no second change in its first 288
cycles (2 with the enable alone, at trapezoidal integration, and 1 with the
enable alone at Gear). The test densities that the whole configuration gives
now are in the README.

# Feedback factor read low in the voltage-injection run

## Failure
The first integrator's feedback factor, read as the ratio of the summing
node to the plates in the voltage-injection run of the loop, was 0.271 at tt,
against 0.506 from the measured CINT1, CX1 and CG1.

## Cause
In that run the break source holds the drains apart from the plates, and at
low frequency the drains swing about the loop gain times more than the plates.
The input pair's gate-drain capacitance (about 0.13 pF) then couples more to
the summing node than CINT1 does. The same coupling lowers the low-frequency
loop gain of the double injection to 47.7 (A = 176 times 0.27) while the
crossover, where the drain swing is small, is not affected.

## Fix
The feedback factor is read in the current-injection run, where drain and
plate are one node, so the gate-drain capacitance counts as feedback. It reads
0.504 at tt.

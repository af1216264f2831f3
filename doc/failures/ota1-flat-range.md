# First OTA not flat over the settled swing

## Failure
Read at the end of each integrating phase, v1 reaches 0.366 V a side at
+0.5 pF and tt (schematic, `signoff sim signoff/kaycapsigma.toml fullscale
--corner tt --at dcap=-0.5p,0.5p`), above the 0.3 V a side over which the
first OTA's flatness was held. Over 0.44 V a side, which holds that swing
with a fifth in hand, the flatness is 0.0025 at ff_hot and 0.0030 at ff_hot
and 1.62 V, against at most 0.0015 (`signoff sim signoff/kaycapsigma.toml
ota1_dc --corner ff_hot --at swing=0.44`, and with `--at vdd=1.62`).

## Cause
At the top of the staircase the low output sits at 0.46 V. At ff_hot the
input pair needs the least gate voltage, so the tail rises to 0.37 V (0.33 V
at tt, 0.29 V at ss_cold) and the low-side pair device keeps only 0.09 V
across it. That is under four thermal voltages at 85 C, so the device leaves
saturation and the secant gain at 0.44 V falls from 174 to 121. The flatness
stays within 0.0015 up to about 0.40 V a side at ff_hot and 1.62 V and about
0.42 V at ff_hot and 1.98 V. At the crossings that `make crossings` runs it
is 0.0020 with slow transistors at 85 C and 1.62 V, and 0.0034 (0.0038 at
1.62 V) with fast transistors and high resistors and capacitors at 85 C.

## Fix
The swing was lowered with a1, because the OTA's flat range is bound by the
pair's drain headroom at fast-hot. CINT1 went from 26 U to 38 U a side
(a1 = 0.105), and CFB2 from 88 fF to 60 fF to keep c2 = 2 a1 a2. A first
step to 30 U brought the largest settled v1 to 0.329 V a side (ss_cold,
+0.5 pF), which left only 1 % below the 0.40 V flat range at fast-hot and
1.62 V, so it was taken further. With 38 U the largest settled v1 over the
three corners is 0.286 V a side with Gear integration (tt, -0.5 pF) and
0.311 V with the trapezoidal rule that the configuration now uses, on the
extracted first integrator (`signoff sim signoff/kaycapsigma.toml fullscale
--corner tt,ss_cold,ff_hot --at dcap=-0.5p,0.5p`). The settled v1 takes levels
17 mV apart and its largest is a single sample, so it moves by a level or two
with the numerics. The flatness is now held over 0.38 V a side, more than 1.2
times 0.311 V, where it reads at most 0.0011 at every corner and crossing, and
the swing rows hold v1 at 0.316 V, the flat range over 1.2.

## Later reading
The swing figures above came from runs at reltol=1e-3, in which the
comparator's latch settled on the wrong side of v2 in some cycles
(doc/failures/comparator-loop-steps.md), so v1 and v2 swung further than the
circuit makes them. At reltol=1e-4, with every decision following the sign of
v2, the largest settled v1 is 0.138 V a side at -0.5 pF and 0.148 V at
+0.5 pF (tt, extracted first integrator, `signoff sim
signoff/kaycapsigma.toml fullscale --corner tt`). a1 = 0.105 is kept, and the
first OTA is now flat over more than twice the swing that it carries.

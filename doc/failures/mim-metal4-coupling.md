# Plates extracted 4.7 % large

## Failure
The first extraction of the drawn first integrator gave 429.5 fF from each
summing node (SP, SN) to the far plate net (OUTN, OUTP) beside the 26 plate
devices, and 34 fF from XP to DP beside the two feedback plates: about 16.5 fF
a unit, 4.7 % of the 357 fF unit. CINT1 and CFB1 keep their ratio, but CFB1 is
compared with capacitors that stay schematics (the sensor, CCM and the test
pair), so the +0.25 pF density would have fallen by about 0.008 and the TEST
densities would have moved about 0.011 towards 0.5, close to their windows.

## Cause
The kit's MIM generator covers the top plate with a via3 array and metal4 as
wide as the plate. Magic's extraction rules take metal4 over metal3 as overlap
capacitance straight through the MIM top plate, which lies between them at the
metal4 potential and shields them in the real structure. A single unit drawn
and extracted alone gave 16.1 fF beside the device.

## Fix
The unit is generated with a contact coverage of 20 % (`ccov 20`), a 2.6 um
strip of via3 and metal4 down the middle of the plate, which is ample for the
plate's charge at 512 kHz. The coupling fell to 5.1 fF a unit (132.7 fF on SP
and SN, 11.2 fF on XP and XN), 1.4 % of a unit. The array wiring follows the
strip, because it reads the via3 shape from the generated unit.

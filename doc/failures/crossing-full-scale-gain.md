# Full-scale density outside the typical window at the passive ends

## Failure
At the crossings with the MIM capacitors at their high end, the -0.5 pF
density read 0.1876 and 0.1914, above the 0.12 to 0.18 that the
specification holds at tt. At the low end it read 0.1249 and 0.1211.

## Cause
The gain is the ratio of the bench's fixed sensor to CFB1, a MIM capacitor,
and the kit moves the MIM capacitance by about 11 % either way. At -0.5 pF
that moves the density by about 0.035, more than the 0.03 of the window. At
+0.25 pF it moves by about half as much, and density_p025 holds every corner
and crossing.

## Fix
None in the circuit, which has no trim. The specification holds the
full-scale density at tt alone, and the crossing is listed in
signoff/pending with its figures.

# Merged fingers in the nf form drift at slow-cold

## Failure
The modulator's runs simulate the extracted first integrator, in which Magic
lists every finger as a device of its own (94 MOSFETs against the
schematic's 25). Its parallel fingers were first merged into the
schematic's nf form (one instance, W the total width, nf the finger count)
and compared with Magic's netlist in a 40-cycle run at +0.25 pF from a
determinate start (`make merge-check`). At tt and ff_hot the bits were
identical, but at ss_cold v2 drifted from Magic's by about 0.05 mV a cycle,
and after 26 cycles a decision near zero went the other way, so 8 of the 41
bits differed.

| corner | bits differing of 41 | largest v1 difference | largest v2 difference |
|---|---|---|---|
| tt | 0 | 0.029 mV | 0.21 mV |
| ss_cold | 8 | 208 mV (after the bits parted) | 210 mV |
| ff_hot | 0 | 0.14 mV | 2.1 mV |

## Cause
The kit scales each device's corner threshold shift by a width term,
(0.035 * 7 / w + 0.965), with w the instance's width. In the nf form w is
the total width (396 um for the input pair), and for Magic's fingers it is
one finger's width (22 um), so the merged pair took a shift about 1 % of
the corner's own shift away from the fingers'. At tt that shift is zero.

## Fix
scripts/merge_fingers.py merges each group of parallel fingers into one
instance of one finger's size repeated by m, with mult set to the same count
so that the kit scales its mismatch to the whole device. The same check then
gave identical bits at every corner, with v1 within 0.04 mV and v2 within
0.31 mV of Magic's at every phase end.

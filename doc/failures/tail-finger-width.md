# OTA tail current off by the finger width

## Failure
The OTA1 tail, drawn as W=24 in 6 um fingers, carried 20.4 uA at tt against
18 uA planned, from a VBN reference of one 2 um finger.

## Cause
The kit's binned models change the current density with the width of a
finger, by up to 15 % between 2 and 6 um.

## Fix
Both tails are drawn in 2 um fingers like the reference (W=24 nf=12 and W=8
nf=4). The OTA1 tail replica now carries 17.6 uA at tt.

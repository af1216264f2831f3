# Plate array moments off by the flipped rows

## Failure
The first placement of the first integrator's plate array balanced CIP and
CIN in x, y and xy by grid position, but the centroid check on the drawn
array gave an xy moment of +4.1 um2 for CIP and -4.1 um2 for CIN.

## Cause
The capm of a cap_mim_m3_1 unit sits 0.73 um off the centre of its
generated cell, away from the bottom-plate via strip. Alternate rows are
flipped so that the stubs of two rows never share an x, which moves the
capm 1.46 um between plain and flipped rows. The grid balance did not count
that offset.

## Fix
The placement now also holds as many P as N units in flipped rows, and
equal moments of that offset about the centre row. The drawn array gives
zero centroid offset and equal x2, y2 and xy moments for CIP and CIN.

# Unused gate pads of the switches below the metal1 minimum area

## Failure
The first drawn switch rows of the first integrator failed Magic's full DRC
with 144 met1.6 errors (metal1 area below 0.083 um2). Growing the pads in the
first attempt then gave 240 met1.2 errors (metal1 spacing 0.09 um).

## Cause
The kit's generator gives every 0.35 um gate a contact pad of 0.31 x 0.23 um
of metal1 (0.071 um2) above and below the diffusion. Each gate is wired from
one pad only, so the other pad stayed at its drawn size. The first fix grew the
unused pads towards the diffusion, where they came within 0.09 um of the
drain and source strips.

## Fix
Each unused pad is grown by 0.1 um away from the diffusion, to 0.102 um2.
The pad size is read from the placed device.

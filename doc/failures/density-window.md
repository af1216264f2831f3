# Density window that split two bits

## Failure
The known-answer test of the density measure read 0.7373 where 188 ones in
256 cycles give 0.7344.

## Cause
The measure averaged the bit stream from the middle of phase 2 of the first
counted cycle to the same point 256 cycles later, so it took three quarters of
one end bit and a quarter of the other.

## Fix
Each bit is sampled once, 10 ns wide in the middle of phase 2, and the window
holds exactly 256 samples.

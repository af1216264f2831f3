# Loop margin printed after a failed measure

## Failure
A known-answer loop that never reaches 0 dB still printed a margin of 1000
degrees, the start value of the running minimum.

## Cause
A failed ngspice measure leaves no vector, so the comparison that updates the
minimum failed quietly and the start value survived.

## Fix
The phase is preset to 1e6 before each measure, so a failed crossing gives a
margin above 360 degrees, which sets the result to "failed", and no margin can
be printed. The same pattern guards the gain staircase and the settling time.

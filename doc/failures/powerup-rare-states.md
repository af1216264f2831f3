# Power-up envelope missed rare pattern states

## Failure
The first envelope count took the last cycle outside each common mode's
steady envelope (its range over the last third of a 320-cycle run, widened
by 2 mV). At tt it read 188 cycles against the row's 48, while ss_cold and
ff_hot read 27 and 21.

## Cause
The start was over by cycle 25 at tt. The test-mode bit pattern then moved
the second integrator's output common mode by about 5 mV at a few isolated
cycles (116, 162 and 186) and the summing nodes' by about 2.5 mV, while the
last third (cycles 215 to 320) happened to hold no such state. Its envelope
was only 0.4 mV wide for the summing nodes and 0.7 mV for the output, so each
of those cycles counted as a start.

## Fix
The count is now the last cycle outside the envelopes before the first 32
cycles wholly inside them. A start approaches its envelope without resting
inside it for long, and the pattern's later states beyond the envelope are
printed apart (later_beyond_mv). The known-answer case powerup_swing holds
such a state after the start.

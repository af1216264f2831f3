# Decimator words credited to the next stream

## Failure
The decimator testbench reported the last word of each stream under the
next stream, so the first stream showed one word too few.

## Cause
The checker and the stimulus both woke on the falling edge of the clock. When
the stimulus ran first, it cleared the stream's counters before the checker
counted that stream's last word.

## Fix
The stimulus changes the inputs 1 ns after the falling edge, so the checker
always runs first.

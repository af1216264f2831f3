# Test count started before the common modes settled

## Failure
The TEST procedure let 32 clock cycles pass before the first count, also
after power-up. From the end of a 1 us supply ramp with TEST high, the
second integrator's summing-node common mode stayed more than 5 mV from its
resting value until cycle 36 at ss_cold (22 at tt, 20 at ff_hot), so the first
count of a part tested right after power-up began with the loop still
settling.

## Cause
The second integrator's summing nodes have no path to VCM, and their common
mode is set by the charge on its plates alone. It reads about 0.4 V below
VCM after the first cycle and 0.2 V above it after the sixth, and then closes
only about 30 % of its distance to rest each cycle. At ss_cold
it also swings by up to 30 mV between cycles 20 and 35, while the second
integrator's output common mode recovers from its own start.

## Fix
The procedure waits 64 cycles after power-up and 32 after each change of
TPOL. The powerup bench counts the cycles at every corner, and the row
powerup_settle holds them at 48 or fewer, which keeps 16 cycles in hand.

# Test count started before the common modes settled

## Failure
The TEST procedure let 32 clock cycles pass before the first count, also
after power-up. From the end of a 1 us supply ramp with TEST high, the
second integrator's summing-node common mode stayed more than 5 mV from its
resting value until cycle 36 at ss_cold (22 at tt, 20 at ff_hot), so the first
count of a part tested right after power-up began with the loop still
settling.

## Cause
The second integrator's summing nodes are tied to VCM only through CS2. Its
top plate is reset to VCM in every phase 1 and joined to the summing node in
every phase 2, a switched-capacitor path of about 1/(fclk CS2), 3 MOhm, which
closes about a third of the summing nodes' distance to VCM each cycle. The
start leaves them about 0.4 V below VCM after the first cycle and 0.2 V
above it after the sixth, so they need about 20 cycles to come within a few
mV. Leakage cannot build up on them, but their common mode still swings with
the bit pattern in steady operation. At ss_cold it also swings by up to
30 mV between cycles 20 and 35, while the second integrator's output common
mode recovers from its own start.

## Fix
The procedure waits 64 cycles after power-up and 32 after each change of
TPOL. The powerup bench counts the cycles at every corner against each
common mode's steady envelope, and the row powerup_settle holds them at 48
or fewer, which keeps 16 cycles in hand. The same run counts the tester's
first 256 cycles after the 64-cycle wait.

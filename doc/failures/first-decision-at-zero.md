# First loop decision made on zero v2

## Failure
Short modulator runs at ff_hot with the fixed comb of commit 8298e59 and with
the placed comb (96 cycles, `scripts/comb_pair.py`, doc/measurements.md,
Time-step comb of the loop benches) differ in 46 of their 96 bits, from
cycle 1 on. Both read 65 ones, and neither decided a counted cycle against
v2.

## Cause
The stated start (benches/start.spice) holds both sides of v2 at VCM, and
the first strobe (cycle 1) comes before any charge reaches the second
integrator, so the comparator decides v2 of +0.001 mV. The time steps decide
it, and any change of the deck's steps (here the comb) can turn it. The loop
then takes another bit pattern with the same averages. At tt and ss_cold the
first decision went the same way in both runs.

## Fix
benches/start.spice now starts v2 at +10 mV (each side 5 mV from VCM), so
the first decision is a one whatever the steps. The short runs against the
fixed comb were made again with this start (doc/measurements.md, Time-step
comb of the loop benches).

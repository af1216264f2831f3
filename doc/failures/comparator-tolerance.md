# Comparator decision lost to the simulator's tolerance

## Failure
The first comparator bench, at the project's reltol=1e-3, kept the previous
bit at both 0.2 mV decisions at tt (schematic, `signoff sim
signoff/kaycapsigma.toml comparator --corner tt`), so the bit changed a cycle
late and the time left read about -3.9 us. The 10 mV decisions were right.

## Cause
With reltol=1e-3 a node near 0.9 V converges only to about 0.9 mV, more than
the 0.2 mV input. The same deck at reltol=1e-4, 1e-5 and 1e-6 decided every
input correctly, with the time left within 0.5 ns of each other (14.7 ns at
1e-4 and 1e-5). The circuit was not changed.

## Fix
The comparator bench sets reltol=1e-5 for its own run. Note that the
modulator benches still run at 1e-3, so their decisions on v2 under about
1 mV a side are not resolved by the simulator.

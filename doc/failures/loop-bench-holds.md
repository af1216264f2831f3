# Loop bench with its outputs at the rail

## Failure
The first ota1_loop bench found no 0 dB crossing in either loop. Its operating
point had both OTA1 outputs at 2 mV.

## Cause
In a static phase the summing nodes and the common-mode sense node are held
only by capacitors, so the bench gave them 1 TOhm paths for the operating
point. Junction leakage into 1 TOhm moved the sense node by more than 100 mV,
and with the common-mode loop open at DC the outputs ran to the rail.

## Fix
The DC paths are 10 GOhm, and each sense node is held at VBP plus the output
common-mode error, which is where the switched-capacitor feedback keeps it in
steady state. Their poles lie near 1 Hz, far below crossovers of 1 to 3 MHz.

# Model SNDR from one seed

## Failure
The model bench printed a peak SNDR of 88.3 dB at ss_cold and 87.0 dB at
ff_hot, 1.4 to 1.6 dB above the mean over 32 seeds (86.7 and 85.7 dB), and
about 2 dB above the SNR that the in-band noise estimate gives at -3 dBFS.

## Cause
Every level of the sweep, at both corners, was drawn from seed 1, which was
the quietest of the 32 seeds: one 65,536-sample record's SNDR spreads by
about 0.7 dB. The spectrum measure also counted noise from bin 3, while the
estimate counted flicker noise from bin 1, which put another 0.6 dB between
them.

## Fix
The bench averages the signal and noise power of 16 seeds at every level,
with seeds derived from the corner's name, so each corner draws its own set,
and prints the spread of one record beside the peak. The estimate now counts
the same bins as the measure (bins 3 to 128 less the tone's 11 to 15). At
-3 dBFS the measured SNDR now lies within 0.1 dB of the estimate's SNR, and
tests/test_model.py holds each noise source, injected alone, within 0.5 dB
of its estimate.

# No circuit fault failed a model row

## Failure
The only planted circuit fault aimed at the model's rows, the first OTA's
loads drawn at L = 0.5 um, moved the model's 16-seed peak SNDR from 86.5 and
85.5 dB to 82.9 and 82.2 dB (ss_cold, ff_hot) and left THD near -100 dBc.
Both stayed inside rows sndr and thd, so only the transistors' DC gain row
caught it, and no fault showed that the model rows can fail.

## Cause
The shorter loads raise the first OTA's in-band flicker noise from 9.0 to
19.9 aF at ss_cold, and the SNDR falls by as much as the noise estimate's SNR
does (3.6 dB at -3 dBFS). The loss of gain nearly doubles the leak a cycle, but
moves the SNDR with the noise generators off by only 0.4 and 0.6 dB. With about 10 dB of margin to 76 dB, a slip that the model
rows can catch must add about 10 dB of noise or distort the signal. Slewing
in the first integrator distorts, because its error enters at the input,
where the loop does not shape it.

## Fix
A second fault (ota1_small_tail_thd) draws the first OTA's tail with two of
its twelve units, in the schematic and the layout script together, so the
patched layout still passes LVS. The tail then carries about 3 uA, the slew
rate falls from 1.53 to 0.34 V/us at ss_cold, and the model's THD at
-6 dBFS reads -63.3 dBc at ss_cold and -74.8 dBc at ff_hot, against at most
-76. The short-load miss stays listed in signoff/pending.

# Parameter runs stalled under the sign-off options

## Failure
Run as the model bench of signoff/kaycapsigma.toml, model/parameters.py
stopped at ss_cold with `dc: ngspice exited with 1`. Its DC deck first
aborted on a model check of the bias cell (`Fatal: Pclm = -0.00102 is not
positive`), and once that was mended it ran for 13 minutes of CPU without
ending, in source stepping and then a transient operating point. The same
script had passed at every corner under a scratch configuration.

## Cause
Two differences from the scratch runs. The script wrote its own .spiceinit
into the run folder, which ngspice reads before signoff's, so the runs lost
signoff's `set ng_nomodcheck` and the kit's slow-corner bin failed its
parameter check. The corner header that signoff writes also carries the
configuration's options for the long transients (`reltol=1e-3 method=trap
klu`). With KLU the DC sweeps of the OTAs did not converge, and KLU breaks
.noise.

## Fix
parameters.py writes no .spiceinit and stops with a reason when signoff's is
missing. It copies the corner header without its option line, keeping only
the seed, and each deck sets its own tolerances. The model bench then ran in
42 s at ss_cold (`signoff sim signoff/kaycapsigma.toml model --corner
ss_cold`).

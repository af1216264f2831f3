* Largest on-resistance of each gate over the 0.6 to 1.2 V band and over the sweep
* Included inside a .control block after a dc sweep of the passed level, with
* the resistances as vectors ron5, ron10 and ron20. Prints kOhm.
meas dc ron5_band max ron5 from=0.6 to=1.2
meas dc ron5_sweep max ron5 from=0.4 to=1.4
meas dc ron10_band max ron10 from=0.6 to=1.2
meas dc ron10_sweep max ron10 from=0.4 to=1.4
meas dc ron20_band max ron20 from=0.6 to=1.2
meas dc ron20_sweep max ron20 from=0.4 to=1.4
let ron5_band_kohm = ron5_band / 1000
let ron5_sweep_kohm = ron5_sweep / 1000
let ron10_band_kohm = ron10_band / 1000
let ron10_sweep_kohm = ron10_sweep / 1000
let ron20_band_kohm = ron20_band / 1000
let ron20_sweep_kohm = ron20_sweep / 1000
print ron5_band_kohm ron5_sweep_kohm ron10_band_kohm ron10_sweep_kohm ron20_band_kohm ron20_sweep_kohm

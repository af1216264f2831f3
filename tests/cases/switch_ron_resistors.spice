Known-answer on-resistance from a swept level
* Resistors of 3.5 and 2 kOhm stand for the 5 and 10 um gates. For the 20 um gate, 1 kOhm is in
* series with 3 kOhm that a switch shorts above 0.5 V, so its largest value is
* 1 kOhm in the 0.6 to 1.2 V band and 4 kOhm over the whole sweep.
vlevel level 0 0.9
r5 level pass5 3.5k
itest5 pass5 0 1u
r10 level pass10 2k
itest10 pass10 0 1u
r20 level mid20 1k
r20b mid20 pass20 3k
s20 mid20 pass20 level 0 shorted
.model shorted sw(vt=0.5 ron=1m roff=1e12)
itest20 pass20 0 1u
.control
dc vlevel 0.4 1.4 0.01
let ron5 = (v(level) - v(pass5)) / 1e-6
let ron10 = (v(level) - v(pass10)) / 1e-6
let ron20 = (v(level) - v(pass20)) / 1e-6
.include ../../benches/measure/switch_ron.spice
.endc
.end

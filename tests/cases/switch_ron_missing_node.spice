On-resistance of a node that is not in the circuit, which must fail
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
let ron20 = (v(level) - v(pass_missing)) / 1e-6
.include ../../benches/measure/switch_ron.spice
.endc
.end

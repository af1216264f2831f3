kaycapsigma first OTA gain staircase
.include supplies.spice

* Largest level a side of the staircase
.param swing=0.3
.csparam swing={swing}

* Bias and the first integrator held in phase 2, its drains joined to its plates
xbias vdd 0 vbn vbp bias
xint1 vdd 0 xp xn vrefn vrefn outp outn vcm vbn vbp phase1 phase1_b phase2 phase2_b
+ outp outn cmfb lg integrator1
vphase1 phase1 0 0
vphase1_b phase1_b 0 {vdd}
vphase2 phase2 0 {vdd}
vphase2_b phase2_b 0 0

* Drive the top plates, and so the summing nodes, differentially about VCM
vid vid 0 0
exp xp vcm vid 0 0.5
exn xn vcm vid 0 -0.5

* Hold the output common mode as the switched-capacitor feedback does in its
* steady state, which a DC sweep cannot run: the load gates sit at VBP plus the
* output common-mode error
elg lg 0 vol='v(vbp) + 0.5 * (v(outp) + v(outn)) - v(vcm)'
rhold cmfb vbp 1T

.control
dc vid -12m 12m 0.02m
let vod = v(outp) - v(outn)
.include measure/gain_staircase.spice
.endc

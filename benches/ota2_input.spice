kaycapsigma second OTA's input common-mode range
.include supplies.spice

* Bias and the second integrator held in phase 2, its drains joined to its plates
* OTA2 is fed from a supply source of its own, whose current is the tail's,
* because every other path from its supply ends on a capacitor.
xbias vdd 0 vbn vbp bias
vota vdd_ota 0 {vdd}
xint2 vdd_ota 0 vcm vcm outp outn vrefp vrefn vcm vbn vbp bit bit_b phase1 phase1_b phase2 phase2_b
+ phase1 phase1_b phase2 phase2_b outp outn cmfb lg integrator2
vphase1 phase1 0 0
vphase1_b phase1_b 0 {vdd}
vphase2 phase2 0 {vdd}
vphase2_b phase2_b 0 0
vbit bit 0 0
vbit_b bit_b 0 {vdd}

* Drive the summing nodes at a common mode vic, with a differential AC input
.param vic=0.9
vsp xint2.sp 0 dc {vic} ac 0.5
vsn xint2.sn 0 dc {vic} ac 0.5 180

* Hold the output common mode as the switched-capacitor feedback does in its
* steady state: the load gates sit at VBP plus the output common-mode error
elg lg 0 vol='v(vbp) + 0.5 * (v(outp) + v(outn)) - v(vcm)'
rhold cmfb vbp 1T

.csparam vcm_level={vcm}

* Sweep the input common mode from 0.3 to 1.5 V in 10 mV steps
* Each point takes an operating point for the tail and an AC point at 10 Hz
* for the differential gain. A point that fails leaves zeros, which the
* measure refuses.
.control
let points = 121
let vic_at = vector(points) * 0.01 + 0.3
let at_vcm = floor((vcm_level - 0.3) / 0.01 + 0.5)
let gain_at = vector(points) * 0
let tail_at = vector(points) * 0
let margin_at = vector(points) * 0
let current_at = vector(points) * 0
let k = 0
while k < points
  let level = vic_at[k]
  alter vsp dc = $&level
  alter vsn dc = $&level
  op
  let tail_at[k] = v(xint2.tail)
  let margin_at[k] = @m.xint2.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xint2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let current_at[k] = -i(vota)
  ac lin 1 10 10
  let gain_at[k] = abs(v(outp) - v(outn))
  destroy all
  let k = k + 1
end

* Read the range
.include measure/input_range.spice
.endc

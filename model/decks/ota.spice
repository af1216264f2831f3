* Both OTAs held in the integrating phase with open loops

* Supplies through 1 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* References through 10 Ohm with 100 nF at the pins
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
crefp vrefp 0 100n
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
crefn vrefn 0 100n
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10
ccm vcm 0 100n

* Phase 2 and its delayed phase on, phase 1 off, BIT low
vphase_on phase_on_source 0 {vdd}
rphase_on phase_on_source phase_on 100
vphase_off phase_off_source 0 0
rphase_off phase_off_source phase_off 100
vbit bit_source 0 0
rbit bit_source bit 1k
vbitb bitb_source 0 {vdd}
rbitb bitb_source bitb 1k

xbias vdd 0 vbn vbp bias

* First integrator, its drains joined to its plates and its top plates, and
* so its summing nodes, driven differentially about VCM
xint1 vdd 0 xp1 xn1 vrefn vrefn v1p v1n vcm vbn vbp phase_off phase_on phase_on phase_off
+ v1p v1n cm1 lg1 integrator1
vid1 vid1 0 dc {offset1} ac 1
exp1 xp1 vcm vid1 0 0.5
exn1 xn1 vcm vid1 0 -0.5

* Second integrator, likewise, its summing nodes driven at its top plates
xint2 vdd 0 vcm vcm v2p v2n vrefp vrefn vcm vbn vbp bit bitb phase_off phase_on phase_on phase_off
+ phase_off phase_on phase_on phase_off v2p v2n cm2 lg2 integrator2
vid2 vid2 0 dc {offset2} ac 1
exp2 xint2.xp vcm vid2 0 0.5
exn2 xint2.xn vcm vid2 0 -0.5

* Hold the output common mode as the switched-capacitor feedback does in its
* steady state, which a DC sweep cannot run: the load gates sit at VBP plus
* the output common-mode error
elg1 lg1 0 vol='v(vbp) + 0.5 * (v(v1p) + v(v1n)) - v(vcm)'
rhold1 cm1 vbp 1T
elg2 lg2 0 vol='v(vbp) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)'
rhold2 cm2 vbp 1T

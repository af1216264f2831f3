* Board and analog path of the modulator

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

* Sensor: CP = csen + dcap and CN = csen - dcap from the common electrode,
* rsen in series and cpar to ground at each pin
rexc exc exc_sensor {rsen}
rsnp snp snp_sensor {rsen}
rsnn snn snn_sensor {rsen}
cexc exc 0 {cpar}
csnp snp 0 {cpar}
csnn snn 0 {cpar}
csensor_p exc_sensor snp_sensor {csen+dcap}
csensor_n exc_sensor snn_sensor {csen-dcap}

* Logic inputs through 1 kOhm
vtest test_source 0 {test_level*vdd}
rtest test_source test 1k
vtpol tpol_source 0 {tpol_level*vdd}
rtpol tpol_source tpol 1k
vbit bit_source 0 {bit_level*vdd}
rbit bit_source bit 1k
vbitb bitb_source 0 {(1-bit_level)*vdd}
rbitb bitb_source bitb 1k

* Sampler, both integrators and the bias. The first integrator's drains x1p
* x1n and the second's x2p x2n are joined to their plates by each deck. The
* zero-volt sources carry the DAC current of each side and the second
* integrator's VREFN current, which the capacitance run reads.
xbias vdd 0 vbn vbp bias
xsampler vdd 0 vrefp vrefn vcm exc snp snn test tpol bit bitb p1d p1db p2d p2db
+ xp xn dac_p dac_n sampler1
vdac_p dac_p dp 0
vdac_n dac_n dn 0
xint1 vdd 0 xp xn dp dn v1p v1n vcm vbn vbp p1 p1b p2 p2b x1p x1n lg1 lg1 integrator1
vref2 vrefn vrefn2 0
xint2 vdd 0 v1p v1n v2p v2n vrefp vrefn2 vcm vbn vbp bit bitb p1 p1b p2 p2b
+ p1d p1db p2d p2db x2p x2n lg2 lg2 integrator2

* Estimated wire loads of the top-plate route from the sampler to the first
* integrator, as the top level carries them
cwire_xp xp 0 60f
cwire_xn xn 0 60f

* Supplies and references at the chip pins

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

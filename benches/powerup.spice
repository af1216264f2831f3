kaycapsigma power-up in test mode
.include ../spice/modulator.spice
.param dcap=0 tramp=1u cycles=64
.csparam tramp={tramp}
.csparam fclk={fclk}
.csparam vcm_level={vcm}
.csparam cycles={cycles}

* Ramp the supply, the references and VCM together
* Each pin source rises from 0 to its level over tramp, as a board's
* regulators would. The references keep their 100 nF and 10 Ohm.
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vrefp_source refp_source 0 pwl(0 0 {tramp} {vrefp})
rrefp refp_source vrefp 10
crefp vrefp 0 100n
vrefn_source refn_source 0 pwl(0 0 {tramp} {vrefn})
rrefn refn_source vrefn 10
crefn vrefn 0 100n
vcm_source cm_source 0 pwl(0 0 {tramp} {vcm})
rcm cm_source vcm 10
ccm vcm 0 100n

* Clock as on the board, first rising one cycle after the start
vclock clock_source 0 pulse(0 {vdd} {1/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclock clock_source clk 100

* Sensor as on the board, isolated by TEST
rexc exc exc_sensor {rsen}
rsnp snp snp_sensor {rsen}
rsnn snn snn_sensor {rsen}
cexc exc 0 {cpar}
csnp snp 0 {cpar}
csnn snn 0 {cpar}
csensor_p exc_sensor snp_sensor {csen+dcap}
csensor_n exc_sensor snn_sensor {csen-dcap}
cbs bs 0 5p

* Hold TEST high and TPOL low from the start, as the TEST procedure does
vtest test_source 0 pwl(0 0 {tramp} {vdd})
rtest test_source test 1k
vtpol tpol_source 0 0
rtpol tpol_source tpol 1k

xchip vdd 0 vrefp vrefn vcm clk test tpol exc snp snn bs modulator

.control
* Run the ramp and the counted cycles
echo "powerup: ramp and $&cycles cycles"
save v(xchip.v1p) v(xchip.v1n) v(xchip.v2p) v(xchip.v2n) v(xchip.xcore.xint2.sp) v(xchip.xcore.xint2.sn)
let tstop = (cycles + 1) / fclk + 10e-9
tran 1n $&tstop 0 20n

* Read the common modes as offsets from VCM
echo "powerup: settling"
let sum2 = (v(xchip.xcore.xint2.sp) + v(xchip.xcore.xint2.sn)) / 2 - vcm_level
let out1 = (v(xchip.v1p) + v(xchip.v1n)) / 2 - vcm_level
let out2 = (v(xchip.v2p) + v(xchip.v2n)) / 2 - vcm_level

* Count against the resting values of the last 16 cycles, 5 mV each way
* The bands follow each common mode's own resting value, because the second
* integrator's outputs rest about 14 mV under VCM at ff_hot. The 5 mV is twice
* the cycle-to-cycle ripple of the resting values, so the count reads the
* approach and not the ripple.
let rest_cycles = 16
let band = 5e-3
.include measure/powerup.spice
.endc

.end

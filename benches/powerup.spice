kaycapsigma power-up in test mode
.include ../spice/modulator.spice
.param dcap=0 tramp=1u wait=64 count=256 cycles={wait+count}
.csparam tramp={tramp}
.csparam fclk={fclk}
.csparam vcm_level={vcm}
.csparam supply_level={vdd}
.csparam wait_cycles={wait}
.csparam count={count}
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

* Time-step comb of the loop benches
.include step_comb.spice

.control
* Place the comb on this run's clock edges
.include place_comb.spice

* Run the ramp, the procedure's wait and the tester's first count in one
* transient
echo "powerup: ramp, $&wait_cycles cycles of wait and $&count counted"
save v(xchip.v1p) v(xchip.v1n) v(xchip.v2p) v(xchip.v2n) v(xchip.xcore.xint2.sp) v(xchip.xcore.xint2.sn)
+ v(bs) v(xchip.lg1) v(xchip.lg2)
let tstop = (cycles + 1) / fclk + 10e-9
tran 1n $&tstop 0 20n

* Read the common modes as offsets from VCM
echo "powerup: settling"
let sum2 = (v(xchip.xcore.xint2.sp) + v(xchip.xcore.xint2.sn)) / 2 - vcm_level
let out1 = (v(xchip.v1p) + v(xchip.v1n)) / 2 - vcm_level
let out2 = (v(xchip.v2p) + v(xchip.v2n)) / 2 - vcm_level

* Count against each steady envelope, widened by 2 mV
* The envelopes hold the bit pattern's own swing. The 2 mV keeps a pattern
* state that the last third did not reach from counting as a start.
let margin = 2e-3
.include measure/powerup.spice

* Report the summing nodes' lowest and highest common mode once clocked
* The clock first rises one cycle after the start.
let from_time = 1 / fclk
let sum2_lowest = 10
let sum2_highest = 10
meas tran sum2_lowest min sum2 from=$&from_time
meas tran sum2_highest max sum2 from=$&from_time
if sum2_lowest = 10 or sum2_highest = 10
  echo "Error: the summing nodes' excursion could not be read"
else
  let sum2_lowest_v = sum2_lowest + vcm_level
  let sum2_highest_v = sum2_highest + vcm_level
  print sum2_lowest_v sum2_highest_v
end

* Report the load gates at the end of the last phase 2, which the loop
* benches' start takes
let at_time = (cycles + 1) / fclk - 5e-9
let lg1_rest_v = 10
let lg2_rest_v = 10
meas tran lg1_rest_v find v(xchip.lg1) at=$&at_time
meas tran lg2_rest_v find v(xchip.lg2) at=$&at_time
if lg1_rest_v = 10 or lg2_rest_v = 10
  echo "Error: the load gates could not be read"
else
  print lg1_rest_v lg2_rest_v
end

* Count the tester's first 256 cycles after the procedure's wait
.include measure/first_count.spice
.endc

.end

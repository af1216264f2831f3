kaycapsigma modulator at +0.25 pF
.include ../spice/modulator.spice
.include board.spice
.param dcap=0.25p
.param settle=32 count=256 clocked=1 decided={settle+count}

* Logic inputs through 1 kOhm
vtest test_source 0 0
rtest test_source test 1k
vtpol tpol_source 0 0
rtpol tpol_source tpol 1k

xchip vdd 0 vrefp vrefn vcm clk test tpol exc snp snn bs modulator

* Determinate start, time-step comb and measure sources
.include start.spice
.include step_comb.spice
.include measure/sample.spice
.include measure/balance.spice
.include measure/decision_hold.spice
.csparam vcm_level={vcm}

.control
* Place the comb on this run's clock edges
.include place_comb.spice

* Run the counted cycles
echo "modulator: $&settle settling and $&count counted cycles"
save v(bs) v(vdd) v(sample) i(vsupply) i(vrefp_source) v(xchip.v1p) v(xchip.v1n) v(decision_held)
save v(xchip.v2p) v(xchip.v2n) v(decision_drift) v(xchip.xcore.p1) v(xchip.lg1) v(xchip.lg2)
let run_stop = (settle + count) / fclk + 10e-9
tran 1n $&run_stop 0 20n

* Count
.include measure/density.spice
.include measure/decisions.spice
.include measure/first_last.spice

* Report the counted run's analysis time and the whole run's time
rusage time totaltime
.endc
.end

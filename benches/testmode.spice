kaycapsigma test mode, both polarities in one transient
.include ../spice/modulator.spice
.include board.spice
.param dcap=0
.param settle=32 count=256 clocked=1 decided={2*(settle+count)}

* TEST held high; TPOL steps high after the first polarity's count
vtest test_source 0 {vdd}
rtest test_source test 1k
vtpol tpol_source 0 pwl(0 0 {(settle+count)/fclk} 0 {(settle+count)/fclk+5n} {vdd})
rtpol tpol_source tpol 1k

xchip vdd 0 vrefp vrefn vcm clk test tpol exc snp snn bs modulator

* Determinate start, time-step comb and measure sources
.include start.spice
.include step_comb.spice
.include measure/sample.spice
.include measure/balance.spice
.include measure/decision_hold.spice

.control
* Place the comb on this run's clock edges
.include place_comb.spice

* Run both polarities
echo "testmode: two polarities of $&settle settling and $&count counted cycles"
save v(bs) v(vdd) v(sample) v(xchip.v1p) v(xchip.v1n) v(decision_held)
save v(xchip.v2p) v(xchip.v2n) v(decision_drift) v(xchip.xcore.p1)
let run_stop = 2 * (settle + count) / fclk + 10e-9
tran 1n $&run_stop 0 20n

* Count
.include measure/test_densities.spice
.include measure/decisions.spice

* Report the counted run's analysis time and the whole run's time
rusage time totaltime
.endc
.end

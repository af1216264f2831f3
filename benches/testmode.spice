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

.save v(bs) v(vdd) v(sample) v(xchip.v1p) v(xchip.v1n) v(decision_gate) v(decision_held)
+ v(xchip.v2p) v(xchip.v2n) v(decision_drift) v(xchip.xcore.p1)
* Determinate start and time-step comb
.include start.spice
.include step_comb.spice
.tran 1n {2*(settle+count)/fclk+10n} 0 20n
.include measure/test_densities.spice
.include measure/decisions.spice

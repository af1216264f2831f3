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

.save v(bs) v(vdd) v(sample) i(vsupply) i(vrefp_source) v(xchip.v1p) v(xchip.v1n) v(decision_gate) v(decision_held)
+ v(xchip.v2p) v(xchip.v2n) v(decision_drift) v(xchip.xcore.p1) v(xchip.lg1) v(xchip.lg2)
* Determinate start and time-step comb
.include start.spice
.include step_comb.spice

.tran 1n {(settle+count)/fclk+10n} 0 20n
.include measure/density.spice
.include measure/decisions.spice
.include measure/first_last.spice

kaycapsigma modulator at +0.25 pF, a short run for comparing two netlists of one cell
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/modulator.spice
.include @ROOT@/benches/board.spice
.param dcap=0.25p clocked=1
.options method=trap reltol=1e-4 klu

vtest test_source 0 0
rtest test_source test 1k
vtpol tpol_source 0 0
rtpol tpol_source tpol 1k

xchip vdd 0 vrefp vrefn vcm clk test tpol exc snp snn bs modulator

* Start determinately. At DC the latch would sit metastable, the first
* integrator's summing nodes float, and the load gates rest near VCM with both
* OTAs cut off, so the first decisions would follow junction leakage. The latch,
* the summing nodes, the OTA outputs and the load gates (0.61 V, their level in
* operation at tt) are set here and released after the operating point.
.ic v(xchip.xcore.xcomp.q)=0 v(xchip.xcore.xcomp.qb)={vdd}
.ic v(xchip.xcore.xint1.sp)={vcm} v(xchip.xcore.xint1.sn)={vcm}
.ic v(xchip.v1p)={vcm} v(xchip.v1n)={vcm} v(xchip.v2p)={vcm} v(xchip.v2n)={vcm}
.ic v(xchip.lg1)=0.61 v(xchip.lg2)=0.61

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bs) v(xchip.v1p) v(xchip.v1n) v(xchip.v2p) v(xchip.v2n)
tran 1n @STOP@ 0 20n
let v1 = v(xchip.v1p) - v(xchip.v1n)
let v2 = v(xchip.v2p) - v(xchip.v2n)
wrdata @OUT@ v(bs) v1 v2
.endc
.end

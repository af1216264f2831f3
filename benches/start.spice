* Determinate start of the loop benches
* Start with the comparator's latch holding a zero and both integrators at
* VCM, their summing nodes and outputs alike. From a plain operating point the
* latch sits at its metastable point and the summing nodes float, so the first
* decisions follow junction leakage and move with any change of the netlist.
* The StrongARM needs no condition, because P1 is low at the start and
* precharges its nodes to VDD.
.ic v(xchip.xcore.xcomp.q)=0 v(xchip.xcore.xcomp.qb)={vdd}
.ic v(xchip.xcore.xint1.sp)={vcm} v(xchip.xcore.xint1.sn)={vcm} v(xchip.v1p)={vcm} v(xchip.v1n)={vcm}
.ic v(xchip.xcore.xint2.sp)={vcm} v(xchip.xcore.xint2.sn)={vcm} v(xchip.v2p)={vcm} v(xchip.v2n)={vcm}

* Determinate start of the loop benches
* Start with the comparator's latch holding a zero and both integrators at
* VCM, their summing nodes and outputs alike, but for v2, which starts at
* +10 mV. From a plain operating point the latch sits at its metastable point
* and the summing nodes float, so the first decisions follow junction leakage
* and move with any change of the netlist. The first strobe comes before any
* charge reaches the second integrator, so a v2 of zero would leave the first
* decision to the time steps. The StrongARM needs no condition, because P1 is
* low at the start and precharges its nodes to VDD.
.ic v(xchip.xcore.xcomp.q)=0 v(xchip.xcore.xcomp.qb)={vdd}
.ic v(xchip.xcore.xint1.sp)={vcm} v(xchip.xcore.xint1.sn)={vcm} v(xchip.v1p)={vcm} v(xchip.v1n)={vcm}
.ic v(xchip.xcore.xint2.sp)={vcm} v(xchip.xcore.xint2.sn)={vcm} v(xchip.v2p)={vcm+5m} v(xchip.v2n)={vcm-5m}

* Start the common-mode feedback's storage nodes near rest
* The load gates (LG1, LG2) and the plates that phase 2 joins to them (CSB)
* float in the operating point and leakage leaves them near 0.90 V at tt. They
* rest 1.18, 1.24 and 1.11 V below VDD at tt, ss_cold and ff_hot (the powerup
* bench's last cycle), so VDD - 1.18 V starts them within 0.07 V of rest at
* every corner. The sensing plates (CSAP, CSAN) start at VCM, where the
* outputs rest.
.ic v(xchip.lg1)={vdd-1.18} v(xchip.xcore.xint1.csb)={vdd-1.18}
.ic v(xchip.xcore.xint1.csap)={vcm} v(xchip.xcore.xint1.csan)={vcm}
.ic v(xchip.lg2)={vdd-1.18} v(xchip.xcore.xint2.csb)={vdd-1.18}
.ic v(xchip.xcore.xint2.csap)={vcm} v(xchip.xcore.xint2.csan)={vcm}

kaycapsigma first OTA loop gain in the integrating phase
.include ../spice/modulator.spice
.include loop_fixture.spice

* Break the first OTA at its drains and between its sense node and load gates
xchip vdd 0 vrefp vrefn vcm clk test tpol exc snp snn bs
+ dm_x_p dm_x_n dm_y_p dm_y_n cm_x cm_y v2p v2n v2p v2n lg2 lg2 modulator_core

* DC paths across the integrating plates, and common-mode holds that put each
* sense node where the switched-capacitor feedback keeps it in steady state:
* VBP plus the output common-mode error. At 10 GOhm their poles lie near 1 Hz,
* far under the loop crossovers.
rhold_p dm_y_n xchip.xint1.sp 10G
rhold_n dm_y_p xchip.xint1.sn 10G
rhold_c cm_x hold_1 10G
ehold_1 hold_1 0 vol='v(xchip.vbp) + 0.5 * (v(dm_y_p) + v(dm_y_n)) - v(vcm)'
rhold_2p v2n xchip.xint2.sp 10G
rhold_2n v2p xchip.xint2.sn 10G
rhold_2c lg2 hold_2 10G
ehold_2 hold_2 0 vol='v(xchip.vbp) + 0.5 * (v(v2p) + v(v2n)) - v(vcm)'

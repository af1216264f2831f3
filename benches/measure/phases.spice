* Non-overlap gaps and advances of the four clock phases
* A switch is a transmission gate, so a phase is on while its true gate is
* above half supply or its complement is below. Each gap runs from the later
* of the closing edges of one phase to the earlier of the opening edges of the
* next. Each advance runs from the later closing edge of P1 (or P2) to the
* earlier closing edge of P1D (or P2D). The deck gives vdd and fclk, and the
* edges are read in the third cycle, where CLK falls at 2.5/fclk and rises
* again at 3/fclk.

* Read the edges around the fall of CLK
.meas tran p1_off_true when v(p1)={vdd/2} fall=1 td={2.25/fclk}
.meas tran p1_off_comp when v(p1b)={vdd/2} rise=1 td={2.25/fclk}
.meas tran p1d_off_true when v(p1d)={vdd/2} fall=1 td={2.25/fclk}
.meas tran p1d_off_comp when v(p1db)={vdd/2} rise=1 td={2.25/fclk}
.meas tran p2_on_true when v(p2)={vdd/2} rise=1 td={2.25/fclk}
.meas tran p2_on_comp when v(p2b)={vdd/2} fall=1 td={2.25/fclk}

* Read the edges around the next rise of CLK
.meas tran p2_off_true when v(p2)={vdd/2} fall=1 td={2.75/fclk}
.meas tran p2_off_comp when v(p2b)={vdd/2} rise=1 td={2.75/fclk}
.meas tran p2d_off_true when v(p2d)={vdd/2} fall=1 td={2.75/fclk}
.meas tran p2d_off_comp when v(p2db)={vdd/2} rise=1 td={2.75/fclk}
.meas tran p1_on_true when v(p1)={vdd/2} rise=1 td={2.75/fclk}
.meas tran p1_on_comp when v(p1b)={vdd/2} fall=1 td={2.75/fclk}

* Combine them in ns
.meas tran gap_p1d_p2_ns param='(min(p2_on_true, p2_on_comp) - max(p1d_off_true, p1d_off_comp)) * 1e9'
.meas tran gap_p2d_p1_ns param='(min(p1_on_true, p1_on_comp) - max(p2d_off_true, p2d_off_comp)) * 1e9'
.meas tran advance_p1_ns param='(min(p1d_off_true, p1d_off_comp) - max(p1_off_true, p1_off_comp)) * 1e9'
.meas tran advance_p2_ns param='(min(p2d_off_true, p2d_off_comp) - max(p2_off_true, p2_off_comp)) * 1e9'

* Time left in the SR latch's window at each decision
* The latch takes the StrongARM's decision only until P1DB falls. The deck
* changes the bit at the decisions of cycles 2 to 7 (each starting at k/fclk)
* and gives vdd and fclk. Each decision arrives when the later of BIT and BITB
* crosses half supply, and the time left runs from there to the fall of P1DB
* through half supply. A decision that is missed or wrong leaves the bit
* unchanged, so its first crossing comes a cycle or more later and the time
* left reads negative.

* Read decision 2
.meas tran window_c2 when v(p1db)={vdd/2} fall=1 td={2/fclk}
.meas tran bit_c2 when v(bit)={vdd/2} cross=1 td={2/fclk}
.meas tran bitb_c2 when v(bitb)={vdd/2} cross=1 td={2/fclk}
.meas tran left_c2_ns param='(window_c2 - max(bit_c2, bitb_c2)) * 1e9'

* Read decision 3
.meas tran window_c3 when v(p1db)={vdd/2} fall=1 td={3/fclk}
.meas tran bit_c3 when v(bit)={vdd/2} cross=1 td={3/fclk}
.meas tran bitb_c3 when v(bitb)={vdd/2} cross=1 td={3/fclk}
.meas tran left_c3_ns param='(window_c3 - max(bit_c3, bitb_c3)) * 1e9'

* Read decision 4
.meas tran window_c4 when v(p1db)={vdd/2} fall=1 td={4/fclk}
.meas tran bit_c4 when v(bit)={vdd/2} cross=1 td={4/fclk}
.meas tran bitb_c4 when v(bitb)={vdd/2} cross=1 td={4/fclk}
.meas tran left_c4_ns param='(window_c4 - max(bit_c4, bitb_c4)) * 1e9'

* Read decision 5
.meas tran window_c5 when v(p1db)={vdd/2} fall=1 td={5/fclk}
.meas tran bit_c5 when v(bit)={vdd/2} cross=1 td={5/fclk}
.meas tran bitb_c5 when v(bitb)={vdd/2} cross=1 td={5/fclk}
.meas tran left_c5_ns param='(window_c5 - max(bit_c5, bitb_c5)) * 1e9'

* Read decision 6
.meas tran window_c6 when v(p1db)={vdd/2} fall=1 td={6/fclk}
.meas tran bit_c6 when v(bit)={vdd/2} cross=1 td={6/fclk}
.meas tran bitb_c6 when v(bitb)={vdd/2} cross=1 td={6/fclk}
.meas tran left_c6_ns param='(window_c6 - max(bit_c6, bitb_c6)) * 1e9'

* Read decision 7
.meas tran window_c7 when v(p1db)={vdd/2} fall=1 td={7/fclk}
.meas tran bit_c7 when v(bit)={vdd/2} cross=1 td={7/fclk}
.meas tran bitb_c7 when v(bitb)={vdd/2} cross=1 td={7/fclk}
.meas tran left_c7_ns param='(window_c7 - max(bit_c7, bitb_c7)) * 1e9'

* Keep the least time left
.meas tran decision_left_ns param='min(min(min(left_c2_ns, left_c3_ns), min(left_c4_ns, left_c5_ns)), min(left_c6_ns, left_c7_ns))'

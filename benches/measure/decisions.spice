* Comparator decisions against the sign of v2, read once a cycle
* v2 holds in phase 1, so a gate 10 ns wide in the middle of phase 1 reads the
* bit and the v2 that it was decided on. A decision counts as wrong when the
* bit on BS disagrees with the sign of v(xchip.v2p) - v(xchip.v2n) and v2 is
* more than 5 mV from zero. The deck gives settle and the last cycle to read
* (decided). The disagreement is written a + b - 2 a b, as ngspice has no
* exclusive or.
vdecision_gate decision_gate 0 pulse(0 1 {0.25/fclk-5n} 1n 1n 10n {1/fclk})
.meas tran wrong_sum avg par('v(decision_gate) * (abs(v(xchip.v2p) - v(xchip.v2n)) > 5m) * ((v(bs) > vdd/2) + (v(xchip.v2p) > v(xchip.v2n)) - 2 * (v(bs) > vdd/2) * (v(xchip.v2p) > v(xchip.v2n)))') from={settle/fclk} to={decided/fclk}
.meas tran gate_sum avg par('v(decision_gate)') from={settle/fclk} to={decided/fclk}
.meas tran decisions_wrong param='(decided - settle) * wrong_sum / gate_sum'

* Comparator decisions against the sign of v2 at the strobe, read once a cycle
* v2 holds from the opening of P2 until the comparator strobes it at P1's
* rise, 24.8 ns after CLK rises at the earliest. A hold of its own, connected
* to nothing of the circuit, samples v2 from 16 to 20 ns after each rise of
* CLK, and the bit on BS is read in a gate 10 ns wide in the middle of phase 1.
* A decision counts as wrong when the bit disagrees with the sign of the held
* v(xchip.v2p) - v(xchip.v2n) and the held v2 lies outside the band. The deck
* gives settle and the last cycle to read (decided). The disagreement is
* written a + b - 2 a b, as ngspice has no exclusive or.

* Set the band
* Three standard deviations of the comparator's offset over mismatch samples
* (BAND_OFFSET), plus the largest drift of v2 from the hold to the strobe
* (BAND_DRIFT).
.param decision_band=BAND_VALUE

* Hold v2 with a 0.5 ns time constant while the read gate is high
vdecision_read decision_read 0 pulse(0 1 16n 0.1n 0.1n 4n {1/fclk})
bdecision_hold 0 decision_held i='v(decision_read) * 2m * (v(xchip.v2p) - v(xchip.v2n) - v(decision_held))'
cdecision_hold decision_held 0 1p
rdecision_hold decision_held 0 1e12

* Count the wrong decisions
vdecision_gate decision_gate 0 pulse(0 1 {0.25/fclk-5n} 1n 1n 10n {1/fclk})
.meas tran wrong_sum avg par('v(decision_gate) * (abs(v(decision_held)) > decision_band) * ((v(bs) > vdd/2) + (v(decision_held) > 0) - 2 * (v(bs) > vdd/2) * (v(decision_held) > 0))') from={settle/fclk} to={decided/fclk}
.meas tran gate_sum avg par('v(decision_gate)') from={settle/fclk} to={decided/fclk}
.meas tran decisions_wrong param='(decided - settle) * wrong_sum / gate_sum'

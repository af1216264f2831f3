* Comparator decisions against the sign of v2 at the strobe, read once a cycle
* v2 holds from the opening of P2 until the comparator strobes it at P1's
* rise, 24.5 ns after CLK rises at the earliest. A hold of its own, connected
* to nothing of the circuit, samples v2 from 16 to 20 ns after each rise of
* CLK, and the bit on BS is read in a gate 10 ns wide in the middle of phase 1.
* A decision counts as wrong when the bit disagrees with the sign of the held
* v(xchip.v2p) - v(xchip.v2n) and the held v2 lies outside the band. The deck
* gives settle and the last cycle to read (decided) and saves v2 and P1. The
* disagreement is written a + b - 2 a b, as ngspice has no exclusive or.

* Set the band
* A comparator with offset decides a v2 inside its offset the other way, and
* v2 moves between the hold and the strobe, so a decision inside the band is
* not counted. The band is 37.5 mV, the largest mean plus three standard
* deviations of the comparator's offset over five mismatch samples at a
* corner (ss_cold, comparator_offset bench, make comparator-offset), plus
* 2.5 mV for the drift of v2 from the hold to the strobe, which the loop
* benches print as decision_drift_mv.
.param decision_band=40m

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

* Print the largest drift of v2 from the hold to the strobe
* The gate runs from the end of the hold to 47 ns after CLK rises, the latest
* strobe, while P1 is still below a tenth of the supply, so the comparator's
* kickback after an earlier strobe is left out. The deck saves P1.
vdecision_drift decision_drift 0 pulse(0 1 20n 0.1n 0.1n 27n {1/fclk})
.meas tran decision_drift_mv max par('v(decision_drift) * (v(xchip.xcore.p1) < vdd/10) * abs(v(xchip.v2p) - v(xchip.v2n) - v(decision_held)) * 1000') from={settle/fclk} to={decided/fclk}

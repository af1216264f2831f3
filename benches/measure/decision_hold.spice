* Hold of v2 for the decision measure
* v2 holds from the opening of P2 until the comparator strobes it at P1's
* rise, 24.5 ns after CLK rises at the earliest. This hold, connected to
* nothing of the circuit, samples v(xchip.v2p) - v(xchip.v2n) with a 0.5 ns
* time constant from 16 to 20 ns after each rise of CLK.
vdecision_read decision_read 0 pulse(0 1 16n 0.1n 0.1n 4n {1/fclk})
bdecision_hold 0 decision_held i='v(decision_read) * 2m * (v(xchip.v2p) - v(xchip.v2n) - v(decision_held))'
cdecision_hold decision_held 0 1p
rdecision_hold decision_held 0 1e12

* Gate the drift of v2 from the end of the hold to 47 ns after CLK rises
vdecision_drift decision_drift 0 pulse(0 1 20n 0.1n 0.1n 27n {1/fclk})

* Give the measure its window
.csparam fclk={fclk}
.csparam settle={settle}
.csparam decided={decided}
.csparam vdd_level={vdd}

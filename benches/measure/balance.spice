* Charge balance of the first integrator
* Each cycle's phase 2 moves 2 (vrefp - vrefn) (dC - CFB1 s) onto CINT1, with
* s = +1 for a ones bit and -1 for a zeros bit, and v1 = v1p - v1n follows it
* with the same sign. Over n cycles with k ones, CINT1 (v1_end - v1_start)
* = 2 (vrefp - vrefn) (n dC - CFB1 (2 k - n)), so
*   0.5 + dC / (2 CFB1) = k / n + CINT1 (v1_end - v1_start) / (4 (vrefp - vrefn) CFB1 n)
* which is the density that the input balances, free of the residue that the
* window leaves on v1. dC is the sensor's or the test pair's difference. v1
* is read 3 ns before CLK rises, at the end of phase 2, before the window's
* first cycle and after its last. CINT1 = 38 U and CFB1 = 2 U.
.param balance_gain={38/(4*(vrefp-vrefn)*2)}
.csparam balance_gain={balance_gain}

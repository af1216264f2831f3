Decision overlap of a latch that kept the old bit against 13.1 mV
* Written by tests/make_decision_cases.py.
* Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2
* to 9 are read. v2 (mV) is +60, -80, +20, -13.1, -30, +3, -2, +150 and the
* bit is 1, 0, 1, 1, 0, 1, 0, 1. Every decision follows a threshold near 0 mV
* except cycle 5, which keeps the one of cycle 4 against -13.1 mV, as in the
* modulator run of the comb-pitch failure. The highest zero is at -2 mV and
* the lowest one at -13.1 mV (overlap +11.1 mV), above the overlap rows' bound.
.param vdd=1.8 fclk=512000 settle=2 decided=10
vbs bs 0 pwl(0 1.80000 1.954125e-06 1.80000 1.955125e-06 1.80000 3.907250e-06 1.80000 3.908250e-06 1.80000 5.860375e-06 1.80000
+ 5.861375e-06 0.00000 7.813500e-06 0.00000 7.814500e-06 1.80000 9.766625e-06 1.80000 9.767625e-06 1.80000 1.171975e-05 1.80000
+ 1.172075e-05 0.00000 1.367288e-05 0.00000 1.367387e-05 1.80000 1.562600e-05 1.80000 1.562700e-05 0.00000 1.757912e-05 0.00000
+ 1.758012e-05 1.80000)
vv2p xchip.v2p 0 pwl(0 0.95000 1.954125e-06 0.95000 1.955125e-06 0.95000 3.907250e-06 0.95000 3.908250e-06 0.93000 5.860375e-06 0.93000
+ 5.861375e-06 0.86000 7.813500e-06 0.86000 7.814500e-06 0.91000 9.766625e-06 0.91000 9.767625e-06 0.89345 1.171975e-05 0.89345
+ 1.172075e-05 0.88500 1.367288e-05 0.88500 1.367387e-05 0.90150 1.562600e-05 0.90150 1.562700e-05 0.89900 1.757912e-05 0.89900
+ 1.758012e-05 0.97500)
vv2n xchip.v2n 0 pwl(0 0.85000 1.954125e-06 0.85000 1.955125e-06 0.85000 3.907250e-06 0.85000 3.908250e-06 0.87000 5.860375e-06 0.87000
+ 5.861375e-06 0.94000 7.813500e-06 0.94000 7.814500e-06 0.89000 9.766625e-06 0.89000 9.767625e-06 0.90655 1.171975e-05 0.90655
+ 1.172075e-05 0.91500 1.367288e-05 0.91500 1.367387e-05 0.89850 1.562600e-05 0.89850 1.562700e-05 0.90100 1.757912e-05 0.90100
+ 1.758012e-05 0.82500)
vp1 xchip.xcore.p1 0 0
rbs bs 0 1meg
.include ../../benches/measure/decision_hold.spice
.control
let run_stop = decided / fclk + 10e-9
tran 10n $&run_stop
.include ../../benches/measure/decisions.spice
.endc
.end

Known-answer decision overlap of a clean threshold
* Written by tests/make_decision_cases.py.
* Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2
* to 9 are read. v2 (mV) is +60, -80, +5, +11, -10, +150, +7, -150 and the
* bit is 1, 0, 0, 1, 0, 1, 0, 0, as a comparator with its threshold at +8 mV
* decides. The highest zero is at +7 mV and the lowest one at +11 mV
* (overlap -4 mV).
.param vdd=1.8 fclk=512000 settle=2 decided=10
vbs bs 0 pwl(0 1.80000 1.954125e-06 1.80000 1.955125e-06 1.80000 3.907250e-06 1.80000 3.908250e-06 1.80000 5.860375e-06 1.80000
+ 5.861375e-06 0.00000 7.813500e-06 0.00000 7.814500e-06 0.00000 9.766625e-06 0.00000 9.767625e-06 1.80000 1.171975e-05 1.80000
+ 1.172075e-05 0.00000 1.367288e-05 0.00000 1.367387e-05 1.80000 1.562600e-05 1.80000 1.562700e-05 0.00000 1.757912e-05 0.00000
+ 1.758012e-05 0.00000)
vv2p xchip.v2p 0 pwl(0 0.93000 1.954125e-06 0.93000 1.955125e-06 0.93000 3.907250e-06 0.93000 3.908250e-06 0.93000 5.860375e-06 0.93000
+ 5.861375e-06 0.86000 7.813500e-06 0.86000 7.814500e-06 0.90250 9.766625e-06 0.90250 9.767625e-06 0.90550 1.171975e-05 0.90550
+ 1.172075e-05 0.89500 1.367288e-05 0.89500 1.367387e-05 0.97500 1.562600e-05 0.97500 1.562700e-05 0.90350 1.757912e-05 0.90350
+ 1.758012e-05 0.82500)
vv2n xchip.v2n 0 pwl(0 0.87000 1.954125e-06 0.87000 1.955125e-06 0.87000 3.907250e-06 0.87000 3.908250e-06 0.87000 5.860375e-06 0.87000
+ 5.861375e-06 0.94000 7.813500e-06 0.94000 7.814500e-06 0.89750 9.766625e-06 0.89750 9.767625e-06 0.89450 1.171975e-05 0.89450
+ 1.172075e-05 0.90500 1.367288e-05 0.90500 1.367387e-05 0.82500 1.562600e-05 0.82500 1.562700e-05 0.89650 1.757912e-05 0.89650
+ 1.758012e-05 0.97500)
vp1 xchip.xcore.p1 0 0
rbs bs 0 1meg
.include ../../benches/measure/decision_hold.spice
.control
let run_stop = decided / fclk + 10e-9
tran 10n $&run_stop
.include ../../benches/measure/decisions.spice
.endc
.end

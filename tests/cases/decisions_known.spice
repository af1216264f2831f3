Known-answer count of wrong decisions
* Written by tests/make_decision_cases.py.
* Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2
* to 9 are read. v2 (mV) is +60, -80, +100, -70, +10, -10, +150, -150 and the
* bit is 1, 1, 1, 0, 0, 1, 0, 0, so cycles 3 and 8 disagree, and cycles 6 and
* 7 lie inside the 40 mV band and are not counted: 2 wrong decisions.
.param vdd=1.8 fclk=512000 settle=2 decided=10
vbs bs 0 pwl(0 1.80000 1.954125e-06 1.80000 1.955125e-06 1.80000 3.907250e-06 1.80000 3.908250e-06 1.80000 5.860375e-06 1.80000
+ 5.861375e-06 1.80000 7.813500e-06 1.80000 7.814500e-06 1.80000 9.766625e-06 1.80000 9.767625e-06 0.00000 1.171975e-05 0.00000
+ 1.172075e-05 0.00000 1.367288e-05 0.00000 1.367387e-05 1.80000 1.562600e-05 1.80000 1.562700e-05 0.00000 1.757912e-05 0.00000
+ 1.758012e-05 0.00000)
vv2p xchip.v2p 0 pwl(0 0.93000 1.954125e-06 0.93000 1.955125e-06 0.93000 3.907250e-06 0.93000 3.908250e-06 0.93000 5.860375e-06 0.93000
+ 5.861375e-06 0.86000 7.813500e-06 0.86000 7.814500e-06 0.95000 9.766625e-06 0.95000 9.767625e-06 0.86500 1.171975e-05 0.86500
+ 1.172075e-05 0.90500 1.367288e-05 0.90500 1.367387e-05 0.89500 1.562600e-05 0.89500 1.562700e-05 0.97500 1.757912e-05 0.97500
+ 1.758012e-05 0.82500)
vv2n xchip.v2n 0 pwl(0 0.87000 1.954125e-06 0.87000 1.955125e-06 0.87000 3.907250e-06 0.87000 3.908250e-06 0.87000 5.860375e-06 0.87000
+ 5.861375e-06 0.94000 7.813500e-06 0.94000 7.814500e-06 0.85000 9.766625e-06 0.85000 9.767625e-06 0.93500 1.171975e-05 0.93500
+ 1.172075e-05 0.89500 1.367288e-05 0.89500 1.367387e-05 0.90500 1.562600e-05 0.90500 1.562700e-05 0.82500 1.757912e-05 0.82500
+ 1.758012e-05 0.97500)
vp1 xchip.xcore.p1 0 0
rbs bs 0 1meg
.tran 10n {decided/fclk+10n}
.include ../../benches/measure/decisions.spice
.end

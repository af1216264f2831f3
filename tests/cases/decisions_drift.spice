Decision overlap and drift of v2 after the hold
* Written by tests/make_decision_cases.py.
* Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2
* to 9 are read. v2 (mV) is +35, -35, +45, -45, +12, -20, +100, -100 and the
* bit is 1, 0, 1, 0, 1, 0, 1, 0. The highest zero is at -20 mV and the lowest
* one at +12 mV (overlap -32 mV). v2p rises by 1.5 mV 30 ns into cycle 8,
* after the hold, so v2 drifts by 1.5 mV before the latest strobe and the held
* +100 mV stays. The hold settles within 4 ns to about 0.05 mV of a 145 mV step.
.param vdd=1.8 fclk=512000 settle=2 decided=10
vbs bs 0 pwl(0 1.80000 1.954125e-06 1.80000 1.955125e-06 1.80000 3.907250e-06 1.80000 3.908250e-06 1.80000 5.860375e-06 1.80000
+ 5.861375e-06 0.00000 7.813500e-06 0.00000 7.814500e-06 1.80000 9.766625e-06 1.80000 9.767625e-06 0.00000 1.171975e-05 0.00000
+ 1.172075e-05 1.80000 1.367288e-05 1.80000 1.367387e-05 0.00000 1.562600e-05 0.00000 1.562700e-05 1.80000 1.757912e-05 1.80000
+ 1.758012e-05 0.00000)
vv2p xchip.v2p 0 pwl(0 0.95000 1.954125e-06 0.95000 1.955125e-06 0.95000 3.907250e-06 0.95000 3.908250e-06 0.91750 5.860375e-06 0.91750
+ 5.861375e-06 0.88250 7.813500e-06 0.88250 7.814500e-06 0.92250 9.766625e-06 0.92250 9.767625e-06 0.87750 1.171975e-05 0.87750
+ 1.172075e-05 0.90600 1.367288e-05 0.90600 1.367387e-05 0.89000 1.562600e-05 0.89000 1.562700e-05 0.95000 1.565500e-05 0.95000
+ 1.565600e-05 0.95150 1.757912e-05 0.95150 1.758012e-05 0.85000)
vv2n xchip.v2n 0 pwl(0 0.85000 1.954125e-06 0.85000 1.955125e-06 0.85000 3.907250e-06 0.85000 3.908250e-06 0.88250 5.860375e-06 0.88250
+ 5.861375e-06 0.91750 7.813500e-06 0.91750 7.814500e-06 0.87750 9.766625e-06 0.87750 9.767625e-06 0.92250 1.171975e-05 0.92250
+ 1.172075e-05 0.89400 1.367288e-05 0.89400 1.367387e-05 0.91000 1.562600e-05 0.91000 1.562700e-05 0.85000 1.757912e-05 0.85000
+ 1.758012e-05 0.95000)
vp1 xchip.xcore.p1 0 0
rbs bs 0 1meg
.include ../../benches/measure/decision_hold.spice
.control
let run_stop = decided / fclk + 10e-9
tran 10n $&run_stop
.include ../../benches/measure/decisions.spice
.endc
.end

Wrong decisions with v2's nodes swapped
* Ten cycles of v2 and the bit, each held from 2 ns into its cycle. Cycles 2
* to 9 are read. v2 (mV) is +20, -30, +40, -10, +2, -2, +50, -50 and the bit
* is 1, 1, 1, 0, 0, 1, 0, 0, so cycles 3 and 8 disagree, and cycles 6 and 7
* are within 5 mV of zero and not counted. With v2p and v2n swapped, cycles
* 2, 4, 5 and 9 disagree instead: 4 wrong decisions.
.param vdd=1.8 fclk=512e3 settle=2 decided=10
vbs bs 0 pwl(0 1.8000 1.954125e-06 1.8000 1.955125e-06 1.8000 3.907250e-06 1.8000 3.908250e-06 1.8000 5.860375e-06 1.8000
+ 5.861375e-06 1.8000 7.813500e-06 1.8000 7.814500e-06 1.8000 9.766625e-06 1.8000 9.767625e-06 0.0000 1.171975e-05 0.0000
+ 1.172075e-05 0.0000 1.367288e-05 0.0000 1.367387e-05 1.8000 1.562600e-05 1.8000 1.562700e-05 0.0000 1.757913e-05 0.0000
+ 1.758013e-05 0.0000)
vv2p xchip.v2p 0 pwl(0 0.8950 1.954125e-06 0.8950 1.955125e-06 0.8950 3.907250e-06 0.8950 3.908250e-06 0.8900 5.860375e-06 0.8900
+ 5.861375e-06 0.9150 7.813500e-06 0.9150 7.814500e-06 0.8800 9.766625e-06 0.8800 9.767625e-06 0.9050 1.171975e-05 0.9050
+ 1.172075e-05 0.8990 1.367288e-05 0.8990 1.367387e-05 0.9010 1.562600e-05 0.9010 1.562700e-05 0.8750 1.757913e-05 0.8750
+ 1.758013e-05 0.9250)
vv2n xchip.v2n 0 pwl(0 0.9050 1.954125e-06 0.9050 1.955125e-06 0.9050 3.907250e-06 0.9050 3.908250e-06 0.9100 5.860375e-06 0.9100
+ 5.861375e-06 0.8850 7.813500e-06 0.8850 7.814500e-06 0.9200 9.766625e-06 0.9200 9.767625e-06 0.8950 1.171975e-05 0.8950
+ 1.172075e-05 0.9010 1.367288e-05 0.9010 1.367387e-05 0.8990 1.562600e-05 0.8990 1.562700e-05 0.9250 1.757913e-05 0.9250
+ 1.758013e-05 0.8750)
rbs bs 0 1meg
.tran 10n {decided/fclk+10n}
.include ../../benches/measure/decisions.spice
.end

Known-answer windows for the two test polarities
* Cycles 0 to 575. The bit stream is high from 20 ns into cycle 100 until
* 20 ns into cycle 400, so the first window (cycles 32 to 287) holds 188 ones
* (0.734375) and the second (cycles 320 to 575) holds 80 (0.3125). v1 reads
* 0 V up to cycle 150, +0.2 V up to cycle 450 and -0.1 V after it, so the
* charge balance adds 38 * 0.2 / (4 * 1.0 * 2 * 256) = +0.0037109 to the first
* count (0.7380859) and 38 * (-0.3) / 2048 = -0.0055664 to the second
* (0.3069336).
.param vdd=1.8 fclk=512e3 settle=32 count=256 vrefp=1.4 vrefn=0.4
vsupply vdd 0 {vdd}
vbs bs 0 pwl(0 0 {100/fclk+20n} 0 {100/fclk+25n} {vdd} {400/fclk+20n} {vdd} {400/fclk+25n} 0)
vv1p xchip.v1p 0 pwl(0 0.9 {150/fclk} 0.9 {151/fclk} 1.1 {450/fclk} 1.1 {451/fclk} 0.8)
vv1n xchip.v1n 0 0.9
.include ../../benches/measure/sample.spice
.include ../../benches/measure/balance.spice
.control
let run_stop = 2*(settle+count)/fclk+10n
tran 10n $&run_stop
.include ../../benches/measure/test_densities.spice
.endc
.end

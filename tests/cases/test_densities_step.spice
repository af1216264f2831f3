Known-answer windows for the two test polarities
* Cycles 0 to 575. The bit stream is high from 20 ns into cycle 100 until
* 20 ns into cycle 400, so the first window (cycles 32 to 287) holds 188 ones
* (0.734375) and the second (cycles 320 to 575) holds 80 (0.3125).
.param vdd=1.8 fclk=512e3 settle=32 count=256
vsupply vdd 0 {vdd}
vbs bs 0 pwl(0 0 {100/fclk+20n} 0 {100/fclk+25n} {vdd} {400/fclk+20n} {vdd} {400/fclk+25n} 0)
.tran 10n {2*(settle+count)/fclk+10n}
.include ../../benches/measure/test_densities.spice
.end

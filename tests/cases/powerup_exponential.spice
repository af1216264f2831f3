Known-answer power-up count
* 96 cycles, read at the end of each, with the last 32 giving the envelopes.
* sum2 rests at -5 mV and starts 0.4 V away, falling by e every four cycles,
* so it reads 2.10 mV from rest at the end of cycle 20 (0.4 exp(-21/4)) and
* 1.64 mV at the end of cycle 21, against the 2 mV margin. out1 rests at 0
* and is inside by cycle 5. out2 rests at -14 mV with a ripple of 2 mV each
* way (envelope -16 to -12 mV) and is inside by cycle 10. The count is 20.
.param fclk=512e3
.csparam fclk={fclk}
bsum sum 0 v = -5m + 0.4 * exp(-time * fclk / 4)
bout1 out1 0 v = -0.5 * exp(-time * fclk)
vripple ripple 0 pulse(-2m 2m 0 1n 1n {1/fclk-1n} {2/fclk})
bout2 out2 0 v = v(ripple) - 14m - 0.3 * exp(-time * fclk / 2)
.control
let cycles = 96
let tstop = (cycles + 1) / fclk + 10e-9
tran 10n $&tstop
let sum2 = v(sum)
let out1 = v(out1)
let out2 = v(out2)
let margin = 2e-3
.include ../../benches/measure/powerup.spice
.endc
.end

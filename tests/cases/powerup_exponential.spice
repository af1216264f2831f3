Known-answer power-up count
* sum2 rests at -5 mV and starts 0.4 V away, falling by e every four cycles, so
* it reads 5.7 mV from rest at the end of cycle 16 (0.4 exp(-17/4)) and 4.4 mV
* at the end of cycle 17 (0.4 exp(-18/4)). out1 rests at 0 and out2 at -14 mV
* with a ripple of 2 mV each way, both closer to rest by cycle 10. The count is 16.
.param fclk=512e3
.csparam fclk={fclk}
bsum sum 0 v = -5m + 0.4 * exp(-time * fclk / 4)
bout1 out1 0 v = -0.5 * exp(-time * fclk)
vripple ripple 0 pulse(-2m 2m 0 1n 1n {1/fclk-1n} {2/fclk})
bout2 out2 0 v = v(ripple) - 14m - 0.3 * exp(-time * fclk / 2)
.control
let cycles = 64
let tstop = (cycles + 1) / fclk + 10e-9
tran 10n $&tstop
let sum2 = v(sum)
let out1 = v(out1)
let out2 = v(out2)
let rest_cycles = 16
let band = 5e-3
.include ../../benches/measure/powerup.spice
.endc
.end

Known-answer power-up count with a late step on one output
* As powerup_exponential, but out1 steps to 10 mV over the end of cycle 30
* only (from 30.5 to 31.5 cycles), so the count is 30.
.param fclk=512e3
.csparam fclk={fclk}
bsum sum 0 v = -5m + 0.4 * exp(-time * fclk / 4)
vstep out1 0 pwl(0 0 {30.5/fclk} 0 {30.5/fclk+1n} 10m {31.5/fclk} 10m {31.5/fclk+1n} 0)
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

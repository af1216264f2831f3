Power-up count of a run that stops early, which must fail
* The transient ends after 40 cycles, so the readings of cycles 40 to 96
* cannot be taken.
.param fclk=512e3
.csparam fclk={fclk}
bsum sum 0 v = -5m + 0.4 * exp(-time * fclk / 4)
vout1 out1 0 0
vout2 out2 0 0
.control
let cycles = 96
let tstop = 40 / fclk
tran 10n $&tstop
let sum2 = v(sum)
let out1 = v(out1)
let out2 = v(out2)
let margin = 2e-3
.include ../../benches/measure/powerup.spice
.endc
.end

Power-up count of a common mode that never settles
* sum2 swings 20 mV each way every other cycle to the end, so every cycle lies
* outside the band around its resting value of 0 and the count is the whole
* window of 64.
.param fclk=512e3
.csparam fclk={fclk}
vswing sum 0 pulse(-20m 20m 0 1n 1n {1/fclk-1n} {2/fclk})
vout1 out1 0 0
vout2 out2 0 0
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

Power-up count of a steady swing, which must not count
* sum2 swings 20 mV each way every other cycle to the end, as a bit pattern
* swings it, so its envelope is -20 to +20 mV and no reading lies outside.
* out1 starts 0.4 V away and falls by e every four cycles, so it reads
* 2.10 mV at the end of cycle 20 and 1.64 mV at the end of cycle 21. The count
* is 20. out2 rests at 0 but reads 6 mV at the end of cycle 56 alone, a
* pattern state that the last third does not hold, 4 mV beyond its envelope
* and the margin. It comes after 32 cycles wholly inside, so it does not
* count, and it is printed as later_beyond_mv. A band about the mean of the
* last cycles counted every cycle here.
.param fclk=512e3
.csparam fclk={fclk}
vswing sum 0 pulse(-20m 20m 0 1n 1n {1/fclk-1n} {2/fclk})
bout1 out1 0 v = 0.4 * exp(-time * fclk / 4)
vout2 out2 0 pwl(0 0 {56.5/fclk} 0 {56.5/fclk+1n} 6m {57.5/fclk} 6m {57.5/fclk+1n} 0)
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

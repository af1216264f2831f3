Power-up count of a slow approach, which must count
* sum2 starts 0.4 V away and falls by e every 12 cycles. The last 32 cycles
* read 1.64 mV at the end of cycle 65 down to 0.12 mV, and their mean moves
* less than the margin, so that is the envelope. The end of cycle 55 reads
* 3.76 mV and that of cycle 56 reads 3.46 mV, against the envelope's top of
* 3.64 mV with the margin, so the count is 55, over the row's 48. A band
* about the mean of cycles 49 to 64 read 42 here.
.param fclk=512e3
.csparam fclk={fclk}
bsum sum 0 v = 0.4 * exp(-time * fclk / 12)
vout1 out1 0 0
vout2 out2 0 0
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

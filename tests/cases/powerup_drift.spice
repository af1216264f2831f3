Power-up count of a run still drifting at its end, which must fail
* sum2 falls by e every 40 cycles, so the mean of the last 16 cycles lies
* 21.8 mV from the middle of the 16 before them, against their half range of
* 12.0 mV and the 2 mV margin. No steady envelope can be read.
.param fclk=512e3
.csparam fclk={fclk}
bsum sum 0 v = 0.4 * exp(-time * fclk / 40)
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

Known-answer first and last windows of a loop run
* settle = 32 and count = 256, so the first window is cycles 32 to 63 and
* the last cycles 256 to 287. V1P steps from 1.0 to 0.95 V at cycle 100 and
* V1N stays at 0.9 V, so out1 reads +50 then +25 mV and v1 reads 0.1 then
* 0.05 V, rms alike. V2P and V2N swing 10 mV together about VCM every half
* cycle, so out2 reads 0 in both. LG1 steps from 0.9 to 0.62 V at cycle 40,
* so it reads 0.62 + 0.28 * 8 / 32 = 0.69 V first and 0.62 V last. LG2 stays
* at 0.61 V.
.param vcm=0.9 fclk=512e3 settle=32 count=256
vv1p xchip.v1p 0 pwl(0 1.0 {100/fclk} 1.0 {100/fclk+1n} 0.95)
vv1n xchip.v1n 0 0.9
vv2p xchip.v2p 0 pulse(0.89 0.91 0 1n 1n {0.5/fclk-1n} {1/fclk})
vv2n xchip.v2n 0 pulse(0.89 0.91 0 1n 1n {0.5/fclk-1n} {1/fclk})
vlg1 xchip.lg1 0 pwl(0 0.9 {40/fclk} 0.9 {40/fclk+1n} 0.62)
vlg2 xchip.lg2 0 0.61
.csparam fclk={fclk}
.csparam settle={settle}
.csparam count={count}
.csparam vcm_level={vcm}
.control
let run_stop = (settle + count) / fclk + 10e-9
tran 10n $&run_stop
.include ../../benches/measure/first_last.spice
.endc
.end

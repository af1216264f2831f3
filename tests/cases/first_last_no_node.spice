First and last windows of a run that saves no load gates, which must fail
* As first_last_known without LG1 and LG2.
.param vcm=0.9 fclk=512e3 settle=32 count=256
vv1p xchip.v1p 0 0.95
vv1n xchip.v1n 0 0.9
vv2p xchip.v2p 0 0.9
vv2n xchip.v2n 0 0.9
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

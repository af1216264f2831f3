Overload recovery that runs into the reference cycles, which must fail
* As recovery_known, but the bits are ones up to cycle 149, so the windows
* that miss the reference reach into its cycles and no steady reference
* can be read.
.param vdd=1.8 fclk=512e3
.csparam fclk={fclk}
.csparam supply_level={vdd}
bbs bs 0 v = (floor(time * fclk) < 150 || floor(time * fclk) - 150 - 4 * floor((floor(time * fclk) - 150) / 4) < 2.5) ? 1.8 : 0
vv1 v1 0 pwl(0 0.3 {81/fclk} 0.3 {81/fclk+1n} -0.1)
vv2 v2 0 pwl(0 -0.5 {41/fclk} -0.5 {41/fclk+1n} 0.2)
.control
let cycles = 288
let step_cycle = 64
let window = 32
let reference_from = 160
let settle = 32
let tstop = cycles / fclk + 10e-9
tran 10n $&tstop
let v1 = v(v1)
let v2 = v(v2)
.include ../../benches/measure/recovery.spice
.endc
.end

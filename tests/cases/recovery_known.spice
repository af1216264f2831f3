Known-answer overload recovery
* 288 cycles with the step at cycle 64. The bits are ones up to cycle 103 and
* then repeat 1110, so the reference (cycles 160 to 287) reads 0.75. A window
* of 32 cycles from cycle 100 holds 4 + 21 = 25 ones, within 1.5 counts of 24,
* and one from cycle 99 holds 5 + 21 = 26, 2 counts off, so the recovery is
* 36 cycles.
* Cycles 1 to 63 read all ones. v1 reads 0.3 V up to cycle 80 and -0.1 V
* after it, and v2 reads -0.5 V up to cycle 40 and 0.2 V after it, so the
* largest from cycle 32 are 0.3 and 0.5 V, and after the step 0.3 and 0.2 V.
.param vdd=1.8 fclk=512e3
.csparam fclk={fclk}
.csparam supply_level={vdd}
bbs bs 0 v = (floor(time * fclk) < 104 || floor(time * fclk) - 104 - 4 * floor((floor(time * fclk) - 104) / 4) < 2.5) ? 1.8 : 0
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

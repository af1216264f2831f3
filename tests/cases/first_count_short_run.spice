First count of a run that stops early, which must fail
* The transient ends after 200 cycles, so the bits of cycles 200 to 320
* cannot be read.
.param vdd=1.8 fclk=512e3
.csparam fclk={fclk}
.csparam supply_level={vdd}
vbs bs 0 pwl(0 0 {100/fclk+20n} 0 {100/fclk+25n} {vdd})
.control
let wait_cycles = 64
let count = 256
let tstop = 200 / fclk
tran 10n $&tstop
.include ../../benches/measure/first_count.spice
.endc
.end

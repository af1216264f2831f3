Known-answer first count after power-up
* The bit stream goes high 20 ns into cycle 100 and stays high. The count
* waits 64 cycles and reads cycles 65 to 320, of which cycles 100 to 320 are
* ones: 221 of 256, density 0.86328125.
.param vdd=1.8 fclk=512e3
.csparam fclk={fclk}
.csparam supply_level={vdd}
vbs bs 0 pwl(0 0 {100/fclk+20n} 0 {100/fclk+25n} {vdd})
.control
let wait_cycles = 64
let count = 256
let tstop = 321 / fclk + 10e-9
tran 10n $&tstop
.include ../../benches/measure/first_count.spice
.endc
.end

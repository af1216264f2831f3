Settling with no load current given, which must fail
.param tramp=1u tau_tail=2u tau_load=0.5u
.csparam tramp={tramp}
btail 0 tail i = 18u * (time > tramp ? 1 - exp(-(time - tramp) / tau_tail) : 0)
vtail tail 0 0
bload 0 load i = 9u * (time > tramp ? 1 - exp(-(time - tramp) / tau_load) : 0)
vload load 0 0
.control
let tstop = tramp + 80e-6
tran 10n $&tstop 0 20n
let itail = i(vtail)
let tail_floor = 3.6e-6
let load_floor = 1.8e-6
.include ../../benches/measure/settle.spice
.endc
.end

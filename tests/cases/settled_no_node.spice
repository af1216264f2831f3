Settled swing with no second integrator output, which must fail
.param fclk=512e3 settle=32 count=256
.subckt outputs ground
vmid mid ground 0.9
v1p v1p mid pulse(0.15 0.4 {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
v1n v1n mid pulse(-0.15 -0.4 {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
v2p v2p_other mid 0.1
v2n v2n_other mid -0.1
.ends
xchip 0 outputs
.include ../../benches/measure/settled_gate.spice
.control
let run_stop = (settle+count)/fclk+10n
tran 10n $&run_stop
.include ../../benches/measure/settled.spice
.endc
.end

Known-answer settled swing of the integrator outputs
* v1 is 0.8 V differential in phase 1 (CLK high, from k/fclk) and 0.3 V in
* phase 2, so it reads 0.15 V a side. v2 is 0.2 V in phase 1 and -0.6 V in
* phase 2, so it reads 0.3 V a side. A step of 1.4 V on v1 at the end of
* cycle 10 lies before the window and must not count.
.param fclk=512e3 settle=32 count=256
.subckt outputs ground
vmid mid ground 0.9
v1p v1p early pulse(0.15 0.4 {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
vearly early mid pwl(0 0 {10.6/fclk} 0 {10.6/fclk+1n} 0.7 {11/fclk-1n} 0.7 {11/fclk} 0)
v1n v1n mid pulse(-0.15 -0.4 {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
v2p v2p mid pulse(-0.3 0.1 {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
v2n v2n mid pulse(0.3 -0.1 {1/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
.ends
xchip 0 outputs
.include ../../benches/measure/settled_gate.spice
.control
let run_stop = (settle+count)/fclk+10n
tran 10n $&run_stop
.include ../../benches/measure/settled.spice
.endc
.end

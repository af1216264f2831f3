Known-answer peaks of the integrator outputs
* v1 is 0.4 V differential at 1 kHz and v2 0.3 V, with a 0.7 V spike on v1
* before the window, which must not count.
.param fclk=512e3 settle=32 count=256
.subckt outputs ground
v1p v1p spike sin(0.9 0.2 1k)
vspike spike ground pwl(0 0 10u 0 10.01u 0.35 10.5u 0.35 10.51u 0)
v1n v1n ground sin(0.9 -0.2 1k)
v2p v2p ground sin(0.9 0.15 1k)
v2n v2n ground sin(0.9 -0.15 1k)
.ends
xchip 0 outputs
.tran 100n {(settle+count)/fclk+10n}
.include ../../benches/measure/peaks.spice
.end

kaycapsigma comparator decision window
.include supplies.spice
.include clock_loads.spice

* Clock through 100 Ohm with 5 ns edges, rising at the start of each cycle
vclock clock_source 0 pulse(0 {vdd} {1/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclock clock_source clk 100

xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* Differential input for the decision at the start of each cycle, set in the
* middle of the phase 2 before it: +10 mV, then -10, +10, -0.2, +10, -10 and
* +0.2 mV, so the bit changes at every decision from the second on, and each
* 0.2 mV decision follows a 10 mV one of the other sign
.param d1=10m d2=-10m d3=10m d4=-0.2m d5=10m d6=-10m d7=0.2m
.param t2={1.75/fclk} t3={2.75/fclk} t4={3.75/fclk} t5={4.75/fclk} t6={5.75/fclk} t7={6.75/fclk}
vinp source_p 0 pwl(0 {vcm+d1/2} {t2} {vcm+d1/2} {t2+1n} {vcm+d2/2} {t3} {vcm+d2/2} {t3+1n} {vcm+d3/2}
+ {t4} {vcm+d3/2} {t4+1n} {vcm+d4/2} {t5} {vcm+d4/2} {t5+1n} {vcm+d5/2} {t6} {vcm+d5/2} {t6+1n} {vcm+d6/2}
+ {t7} {vcm+d6/2} {t7+1n} {vcm+d7/2})
vinn source_n 0 pwl(0 {vcm-d1/2} {t2} {vcm-d1/2} {t2+1n} {vcm-d2/2} {t3} {vcm-d2/2} {t3+1n} {vcm-d3/2}
+ {t4} {vcm-d3/2} {t4+1n} {vcm-d4/2} {t5} {vcm-d4/2} {t5+1n} {vcm-d5/2} {t6} {vcm-d5/2} {t6+1n} {vcm-d6/2}
+ {t7} {vcm-d6/2} {t7+1n} {vcm-d7/2})

* Source impedance of the second integrator's output in phase 1, when the
* comparator decides: its OTA with CINT2 around it, and the capacitance on v2.
* An ac run of the modulator core held in phase 1 gave 33 to 35 kOhm a side
* below 1 MHz, falling to 2.0 to 2.4 kOhm at 100 MHz (0.66 to 0.79 pF), at tt,
* ss_cold and ff_hot. The larger values are used.
rsource_p source_p inp 35k
csource_p inp 0 0.79p
rsource_n source_n inn 35k
csource_n inn 0 0.79p

xcomp vdd 0 inp inn p1 bit bitb p1db comparator

* Tighten the tolerance for this bench. At reltol=1e-3 a node near 0.9 V
* converges only to about 0.9 mV, more than the 0.2 mV input, and the
* simulated decision then keeps the previous bit.
.option reltol=1e-5

.save v(p1db) v(bit) v(bitb)
.tran 0.1n {7.5/fclk} 0 0.5n
.include measure/decision.spice

* Time-step comb of the loop benches
* These sources only set the time step. Each drives a node of its own through
* 1 kOhm, connected to nothing of the circuit, and its corners are
* breakpoints, 0.5 ns apart from 4 ns before to 4 ns after P1's rise and 1 ns
* apart over the same span around P1DB's fall. No step can then span the
* comparator's strobe at P1's rise or the close of its latch at P1DB's fall.
* A step of 0.2 ns across P1's rise, which 1 ns corners give, let the latch
* keep the old bit against 13 mV of v2.
* The edges are times after the start of each cycle, where CLK starts to rise.
* benches/place_comb.spice reads them from the run's own first cycles, because
* mismatch and the step pattern move them by up to 1.8 ns. The values below
* only serve that short first run.
.param comb_p1_at=35n comb_p1db_at=50n comb_cycles=3
.csparam comb_period={1/fclk}
.csparam comb_half={vdd/2}
.csparam comb_cycles={comb_cycles}

* Comb over P1's rise, 0.5 ns apart
vstep_comb_p1 step_comb_p1 0 pwl(0 0
+ {comb_p1_at-4n} 0 {comb_p1_at-3.5n} 1 {comb_p1_at-3n} 0 {comb_p1_at-2.5n} 1
+ {comb_p1_at-2n} 0 {comb_p1_at-1.5n} 1 {comb_p1_at-1n} 0 {comb_p1_at-0.5n} 1
+ {comb_p1_at} 0 {comb_p1_at+0.5n} 1 {comb_p1_at+1n} 0 {comb_p1_at+1.5n} 1
+ {comb_p1_at+2n} 0 {comb_p1_at+2.5n} 1 {comb_p1_at+3n} 0 {comb_p1_at+3.5n} 1
+ {comb_p1_at+4n} 0 {1/fclk} 0) r=0 td={1/fclk}
rstep_comb_p1 step_comb_p1 0 1k

* Comb over P1DB's fall, 1 ns apart
vstep_comb_p1db step_comb_p1db 0 pwl(0 0
+ {comb_p1db_at-4n} 0 {comb_p1db_at-3n} 1 {comb_p1db_at-2n} 0 {comb_p1db_at-1n} 1
+ {comb_p1db_at} 0 {comb_p1db_at+1n} 1 {comb_p1db_at+2n} 0 {comb_p1db_at+3n} 1
+ {comb_p1db_at+4n} 0 {1/fclk} 0) r=0 td={1/fclk}
rstep_comb_p1db step_comb_p1db 0 1k

* Time-step comb of the loop benches
* These sources only set the time step. Each drives a node of its own through
* 1 kOhm, connected to nothing of the circuit, and its corners are
* breakpoints. Around P1's rise they lie 0.1 ns apart from 2 ns before to
* 3 ns after it, and 0.5 ns apart on to 4 ns either side. The StrongARM
* evaluates and regenerates within 1.5 ns of the edge, and the edge moves by
* up to 1.5 ns with the bit pattern after the cycle where it is read
* (doc/failures/comb-edge-spread.md). Around P1DB's fall, where the latch's
* window closes, they lie 1 ns apart, with the edge midway between two. No
* step can then span the comparator's decision or the close of its latch.
* The corners are fine at P1's rise because the steps of reltol=1e-3 decide
* v2 of a few millivolts wrongly with 0.5 ns corners, in a way that follows
* where the corners fall against the edge (doc/failures/comb-phase.md).
* The edges are times after the start of each cycle, where CLK starts to rise.
* benches/place_comb.spice reads them from the run's own first cycles, because
* mismatch and the step pattern move them by up to 1.8 ns. The values below
* only serve its first short run.
.param comb_p1_at=35n comb_p1db_at=50n comb_cycles=3
.csparam comb_period={1/fclk}
.csparam comb_half={vdd/2}
.csparam comb_cycles={comb_cycles}

* Comb over P1's rise, 0.1 ns apart from 2 ns before to 3 ns after it
vstep_comb_p1 step_comb_p1 0 pwl(0 0
+ {comb_p1_at-4n} 0 {comb_p1_at-3.5n} 1 {comb_p1_at-3n} 0 {comb_p1_at-2.5n} 1
+ {comb_p1_at-2n} 0 {comb_p1_at-1.9n} 1 {comb_p1_at-1.8n} 0 {comb_p1_at-1.7n} 1
+ {comb_p1_at-1.6n} 0 {comb_p1_at-1.5n} 1 {comb_p1_at-1.4n} 0 {comb_p1_at-1.3n} 1
+ {comb_p1_at-1.2n} 0 {comb_p1_at-1.1n} 1 {comb_p1_at-1n} 0 {comb_p1_at-0.9n} 1
+ {comb_p1_at-0.8n} 0 {comb_p1_at-0.7n} 1 {comb_p1_at-0.6n} 0 {comb_p1_at-0.5n} 1
+ {comb_p1_at-0.4n} 0 {comb_p1_at-0.3n} 1 {comb_p1_at-0.2n} 0 {comb_p1_at-0.1n} 1
+ {comb_p1_at} 0 {comb_p1_at+0.1n} 1 {comb_p1_at+0.2n} 0 {comb_p1_at+0.3n} 1
+ {comb_p1_at+0.4n} 0 {comb_p1_at+0.5n} 1 {comb_p1_at+0.6n} 0 {comb_p1_at+0.7n} 1
+ {comb_p1_at+0.8n} 0 {comb_p1_at+0.9n} 1 {comb_p1_at+1n} 0 {comb_p1_at+1.1n} 1
+ {comb_p1_at+1.2n} 0 {comb_p1_at+1.3n} 1 {comb_p1_at+1.4n} 0 {comb_p1_at+1.5n} 1
+ {comb_p1_at+1.6n} 0 {comb_p1_at+1.7n} 1 {comb_p1_at+1.8n} 0 {comb_p1_at+1.9n} 1
+ {comb_p1_at+2n} 0 {comb_p1_at+2.1n} 1 {comb_p1_at+2.2n} 0 {comb_p1_at+2.3n} 1
+ {comb_p1_at+2.4n} 0 {comb_p1_at+2.5n} 1 {comb_p1_at+2.6n} 0 {comb_p1_at+2.7n} 1
+ {comb_p1_at+2.8n} 0 {comb_p1_at+2.9n} 1 {comb_p1_at+3n} 0 {comb_p1_at+3.5n} 1
+ {comb_p1_at+4n} 0 {1/fclk} 0) r=0 td={1/fclk}
rstep_comb_p1 step_comb_p1 0 1k

* Comb over P1DB's fall, 1 ns apart
vstep_comb_p1db step_comb_p1db 0 pwl(0 0
+ {comb_p1db_at-3.5n} 0 {comb_p1db_at-2.5n} 1 {comb_p1db_at-1.5n} 0 {comb_p1db_at-0.5n} 1
+ {comb_p1db_at+0.5n} 0 {comb_p1db_at+1.5n} 1 {comb_p1db_at+2.5n} 0 {comb_p1db_at+3.5n} 1
+ {comb_p1db_at+4.5n} 0 {1/fclk} 0) r=0 td={1/fclk}
rstep_comb_p1db step_comb_p1db 0 1k

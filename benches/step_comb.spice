* Time-step comb of the loop benches
* This source only sets the time step. It drives a node of its own through
* 1 kOhm, connected to nothing of the circuit, and its corners are breakpoints
* 0.5 ns apart from 22 to 48 ns after each rise of CLK and 1 ns apart from 48
* to 74 ns. No step can then span the comparator's strobe at P1's rise or the
* close of its latch at P1DB's fall. The clockgen bench puts P1's rise 24.5 to
* 46.8 ns and P1DB's fall 36.5 to 71.6 ns after CLK over the three corners and
* the four crossings, so move the windows with them. A step of 0.2 ns across
* P1's rise, which 1 ns corners give, still let the latch keep the old bit
* against 13 mV of v2.
vstep_comb step_comb 0 pwl(0 0
+ 22n 0 22.5n 1 23n 0 23.5n 1 24n 0 24.5n 1 25n 0 25.5n 1 26n 0 26.5n 1 27n 0 27.5n 1
+ 28n 0 28.5n 1 29n 0 29.5n 1 30n 0 30.5n 1 31n 0 31.5n 1 32n 0 32.5n 1 33n 0 33.5n 1
+ 34n 0 34.5n 1 35n 0 35.5n 1 36n 0 36.5n 1 37n 0 37.5n 1 38n 0 38.5n 1 39n 0 39.5n 1
+ 40n 0 40.5n 1 41n 0 41.5n 1 42n 0 42.5n 1 43n 0 43.5n 1 44n 0 44.5n 1 45n 0 45.5n 1
+ 46n 0 46.5n 1 47n 0 47.5n 1 48n 0 49n 1 50n 0 51n 1 52n 0 53n 1 54n 0 55n 1
+ 56n 0 57n 1 58n 0 59n 1 60n 0 61n 1 62n 0 63n 1 64n 0 65n 1 66n 0 67n 1
+ 68n 0 69n 1 70n 0 71n 1 72n 0 73n 1 74n 0 {1/fclk} 0) r=0 td={1/fclk}
rstep_comb step_comb 0 1k

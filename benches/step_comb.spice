* Time-step comb of the loop benches
* This source only sets the time step. It drives a node of its own through
* 1 kOhm, connected to nothing of the circuit, and its corners are breakpoints
* 1 ns apart from 20 to 78 ns after each rise of CLK. No step can then span the
* comparator's strobe at P1's rise or the close of its latch at P1DB's fall,
* which the clockgen bench puts 24.8 to 47.5 ns and 37.1 to 72.7 ns after CLK
* at the three corners and the four crossings. Move the window with them.
vstep_comb step_comb 0 pwl(0 0
+ 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1
+ 36n 0 37n 1 38n 0 39n 1 40n 0 41n 1 42n 0 43n 1 44n 0 45n 1 46n 0 47n 1 48n 0 49n 1 50n 0 51n 1
+ 52n 0 53n 1 54n 0 55n 1 56n 0 57n 1 58n 0 59n 1 60n 0 61n 1 62n 0 63n 1 64n 0 65n 1 66n 0 67n 1
+ 68n 0 69n 1 70n 0 71n 1 72n 0 73n 1 74n 0 75n 1 76n 0 77n 1 78n 0 {1/fclk} 0) r=0 td={1/fclk}
rstep_comb step_comb 0 1k

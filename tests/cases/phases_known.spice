Known-answer gaps and advances of the clock phases
* Edges are 1 ns long, so each crosses half supply 0.5 ns after it starts. In
* each cycle of T = 1/fclk, with H = T/2, the crossings are: P1 rises at 3.5 ns
* and falls at H + 2.5 ns, P1B falls at 2.5 ns and rises at H + 4.5 ns, P1D
* falls at H + 15.5 ns, P1DB rises at H + 13.5 ns, P2 rises at H + 30.5 ns and
* falls at T - 19.5 ns, P2B falls at H + 28.5 ns and rises at T - 16.5 ns, P2D
* falls at T - 7.5 ns and P2DB rises at T - 9.5 ns. So the gap from P1D to P2
* is 28.5 - 15.5 = 13 ns, the gap from P2D to P1 is 7.5 + 2.5 = 10 ns, the
* advance of P1 is 13.5 - 4.5 = 9 ns and that of P2 is 16.5 - 9.5 = 7 ns. In
* every pair the true and the complement edge differ.
.param vdd=1.8 fclk=512e3
.param period={1/fclk} half={0.5/fclk}
vp1 p1 0 pulse(0 {vdd} 3n 1n 1n {half-2n} {period})
vp1b p1b 0 pulse({vdd} 0 2n 1n 1n {half+1n} {period})
vp1d p1d 0 pulse(0 {vdd} 12n 1n 1n {half+2n} {period})
vp1db p1db 0 pulse({vdd} 0 11n 1n 1n {half+1n} {period})
vp2 p2 0 pulse(0 {vdd} {half+30n} 1n 1n {half-51n} {period})
vp2b p2b 0 pulse({vdd} 0 {half+28n} 1n 1n {half-46n} {period})
vp2d p2d 0 pulse(0 {vdd} {half+40n} 1n 1n {half-49n} {period})
vp2db p2db 0 pulse({vdd} 0 {half+41n} 1n 1n {half-52n} {period})
.tran 0.1n {3.5/fclk} 0 0.5n
.include ../../benches/measure/phases.spice
.end

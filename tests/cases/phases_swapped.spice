Known-answer phases with each true and complement edge swapped
* As the first case with the times of the true and the complement edges
* exchanged in every pair, so the other edge of each pair is the later or the
* earlier one, and with P2 opening 18 ns sooner. P2 now rises at H + 10.5 ns,
* before P1DB rises at H + 15.5 ns, so the gap from P1D to P2 reads -5 ns. The
* other figures are unchanged: 10 ns, 9 ns and 7 ns.
.param vdd=1.8 fclk=512e3
.param period={1/fclk} half={0.5/fclk}
vp1 p1 0 pulse(0 {vdd} 2n 1n 1n {half+1n} {period})
vp1b p1b 0 pulse({vdd} 0 3n 1n 1n {half-2n} {period})
vp1d p1d 0 pulse(0 {vdd} 11n 1n 1n {half+1n} {period})
vp1db p1db 0 pulse({vdd} 0 12n 1n 1n {half+2n} {period})
vp2 p2 0 pulse(0 {vdd} {half+10n} 1n 1n {half-28n} {period})
vp2b p2b 0 pulse({vdd} 0 {half+12n} 1n 1n {half-33n} {period})
vp2d p2d 0 pulse(0 {vdd} {half+41n} 1n 1n {half-52n} {period})
vp2db p2db 0 pulse({vdd} 0 {half+40n} 1n 1n {half-49n} {period})
.tran 0.1n {3.5/fclk} 0 0.5n
.include ../../benches/measure/phases.spice
.end

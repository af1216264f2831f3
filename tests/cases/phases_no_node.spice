Clock phases with no P2DB, which must fail
.param vdd=1.8 fclk=512e3
.param period={1/fclk} half={0.5/fclk}
vp1 p1 0 pulse(0 {vdd} 3n 1n 1n {half-2n} {period})
vp1b p1b 0 pulse({vdd} 0 2n 1n 1n {half+1n} {period})
vp1d p1d 0 pulse(0 {vdd} 12n 1n 1n {half+2n} {period})
vp1db p1db 0 pulse({vdd} 0 11n 1n 1n {half+1n} {period})
vp2 p2 0 pulse(0 {vdd} {half+30n} 1n 1n {half-51n} {period})
vp2b p2b 0 pulse({vdd} 0 {half+28n} 1n 1n {half-46n} {period})
vp2d p2d 0 pulse(0 {vdd} {half+40n} 1n 1n {half-49n} {period})
vp2db p2db_other 0 pulse({vdd} 0 {half+41n} 1n 1n {half-52n} {period})
.tran 0.1n {3.5/fclk} 0 0.5n
.include ../../benches/measure/phases.spice
.end

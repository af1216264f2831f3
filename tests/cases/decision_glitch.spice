Time left with a bit that changes back inside a cycle, which must fail
* As the first case, except that in cycle 7 BIT rises at 8.5 ns and falls
* again at 30.5 ns, after the window has closed, and BITB does the same the
* other way. The bit then holds the wrong level for the rest of cycle 7, so
* no time left may be printed for decision 7.
.param vdd=1.8 fclk=512e3
vp1db p1db 0 pwl(0 {vdd} {1/fclk+20n} {vdd} {1/fclk+21n} 0 {1/fclk+500n} 0 {1/fclk+501n} {vdd}
+ {2/fclk+20n} {vdd} {2/fclk+21n} 0 {2/fclk+500n} 0 {2/fclk+501n} {vdd} {3/fclk+20n} {vdd}
+ {3/fclk+21n} 0 {3/fclk+500n} 0 {3/fclk+501n} {vdd} {4/fclk+20n} {vdd} {4/fclk+21n} 0
+ {4/fclk+500n} 0 {4/fclk+501n} {vdd} {5/fclk+20n} {vdd} {5/fclk+21n} 0 {5/fclk+500n} 0
+ {5/fclk+501n} {vdd} {6/fclk+20n} {vdd} {6/fclk+21n} 0 {6/fclk+500n} 0 {6/fclk+501n} {vdd}
+ {7/fclk+20n} {vdd} {7/fclk+21n} 0 {7/fclk+500n} 0 {7/fclk+501n} {vdd})
vbit bit 0 pwl(0 {vdd} {2/fclk+6.0n} {vdd} {2/fclk+7.0n} 0 {3/fclk+9.0n} 0 {3/fclk+10.0n} {vdd}
+ {4/fclk+4.0n} {vdd} {4/fclk+5.0n} 0 {5/fclk+12.0n} 0 {5/fclk+13.0n} {vdd}
+ {6/fclk+6.0n} {vdd} {6/fclk+7.0n} 0 {7/fclk+8.0n} 0 {7/fclk+9.0n} {vdd}
+ {7/fclk+30.0n} {vdd} {7/fclk+31.0n} 0)
vbitb bitb 0 pwl(0 0 {2/fclk+7.0n} 0 {2/fclk+8.0n} {vdd} {3/fclk+8.0n} {vdd} {3/fclk+9.0n} 0 {4/fclk+5.0n} 0
+ {4/fclk+6.0n} {vdd} {5/fclk+10.0n} {vdd} {5/fclk+11.0n} 0 {6/fclk+7.0n} 0
+ {6/fclk+8.0n} {vdd} {7/fclk+9.0n} {vdd} {7/fclk+10.0n} 0
+ {7/fclk+30.0n} 0 {7/fclk+31.0n} {vdd})
.tran 0.5n {7.5/fclk} 0 2n
.include ../../benches/measure/decision.spice
.end
